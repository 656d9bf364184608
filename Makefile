# ------------------------------------------------------------------------------
# Makefile    build, benches and tests of the MDLL
# ------------------------------------------------------------------------------

PYTHON  ?= python3
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
SIGNOFF ?= signoff
BUILD   := build
RTL     := rtl/reset_sync.sv rtl/sync2.sv rtl/start_control.sv rtl/sequencer.sv \
           rtl/calibration.sv rtl/freq_counter.sv rtl/lock_detect.sv rtl/register_block.sv \
           rtl/fine_filter.sv rtl/coarse_decoder.sv rtl/mdll_logic.sv
COSIM   := rtl/fine_filter.sv rtl/coarse_decoder.sv rtl/loop_logic.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LOOPDIR ?= $(BUILD)/signoff/mdll.sim.loop/spec/loop/tt
DCODIR  ?= $(BUILD)/signoff/mdll.sim.dco/spec/dco/tt

.PHONY: all setup rtl lint flow models layout layout-plot loop loop-full model crossings review plot tuning test test-unit test-logic logic-bench signoff clean

# ------------------------------------------------------------------------------
# Set-up and build
# ------------------------------------------------------------------------------

all: rtl models

setup:
	bash tools/setup.sh

rtl: $(BUILD)/rtl/loop_logic.vvp $(BUILD)/rtl/mdll_logic.vvp

$(BUILD)/rtl/loop_logic.vvp: $(COSIM)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s loop_logic_cosim -o $@ $(COSIM)

$(BUILD)/rtl/mdll_logic.vvp: $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s mdll_logic -o $@ $(RTL)

lint:
	verilator --lint-only -Wall --top-module mdll_logic $(RTL)
	yosys -q -p "read_slang $(RTL); synth -top mdll_logic; check -assert"

# Stock OpenROAD flow of the logic on sky130hd, then its slow and fast timing
flow:
	$(PYTHON) tools/flow.py --folder $(BUILD)/flow

models: bench/standins/idac_coarse_model.spice bench/standins/idac_fine_model.spice

bench/standins/idac_coarse_model.spice bench/standins/idac_fine_model.spice: bench/standins/make_idac_model.py
	$(PYTHON) bench/standins/make_idac_model.py

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(BUILD)/gds/dco.gds

$(BUILD)/gds/dco.gds: layout/dco.py
	@mkdir -p $(dir $@)
	$(LAYOUT_PYTHON) layout/dco.py $@

layout-plot: layout
	$(LAYOUT_PYTHON) tools/plot_layout.py $(BUILD)/gds/dco.gds doc/img/dco_layout.png

# ------------------------------------------------------------------------------
# Main job and review benches
# ------------------------------------------------------------------------------

loop: all
	$(SIGNOFF) sim signoff/mdll.toml loop --corner tt

model: all
	$(SIGNOFF) sim signoff/mdll.toml model --corner tt

# Every coarse unit and kit driver in the deck, about 90 CPU minutes, outside CI
loop-full: all
	$(SIGNOFF) sim signoff/mdll.toml loop_full --corner tt

# Short block benches at tt, then at each corner crossing from their tt headers
crossings: all
	for bench in dco bbpd_skew erl_timing dco_skew; do \
	  $(SIGNOFF) sim signoff/mdll.toml $$bench --corner tt || exit 1; \
	done
	$(PYTHON) tools/crossings.py

review: all
	for bench in bbpd_skew erl_timing dco_skew dac_dc dac_step loop_direction; do \
	  $(SIGNOFF) sim signoff/mdll.toml $$bench --corner tt || exit 1; \
	done

plot: doc/img/lock_transient.png

doc/img/lock_transient.png: tools/plot_lock.py $(LOOPDIR)/loop.dat
	@mkdir -p $(dir $@)
	$(PYTHON) tools/plot_lock.py $(LOOPDIR)/loop.dat $@ \
	  --title "lock transient at tt, schematic (signoff sim signoff/mdll.toml loop --corner tt)"

$(LOOPDIR)/loop.dat:
	$(MAKE) loop

tuning: all
	$(SIGNOFF) sim signoff/mdll.toml dco --corner tt
	@mkdir -p doc/img
	$(PYTHON) tools/plot_tuning.py $(DCODIR) doc/img/tuning_tt.png \
	  --title "coarse bands at tt, schematic (signoff sim signoff/mdll.toml dco --corner tt)"

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: all test-unit test-logic signoff

test-unit:
	$(PYTHON) -m pytest -q bench/tests

test-logic:
	@mkdir -p $(BUILD)/tests
	iverilog -g2012 -o $(BUILD)/tests/tb_fine_filter.vvp tests/logic/tb_fine_filter.sv rtl/fine_filter.sv rtl/coarse_decoder.sv
	vvp -n $(BUILD)/tests/tb_fine_filter.vvp

# The logic bench and the reset test around the model are the bench logic of
# the sign-off, which judges their figures; run them alone with this target.
logic-bench:
	$(PYTHON) tests/logic/run_logic_bench.py --folder $(BUILD)/tests/logic

# signoff starts as many bench runs side by side as -j says, in the order of
# the rows. The benches' simulators each take one of the machine's core
# tokens (bench/shared_runs.py), so with every run started at once the loop
# and closing runs, the longest, share the cores with the edge samples from
# the start instead of waiting for the last of them.
SIGNOFF_RUNS ?= 48

signoff: layout
	@echo "pending rows (signoff/pending):"; sed 's/^/  /' signoff/pending
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run -j $(SIGNOFF_RUNS) $$config || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)
