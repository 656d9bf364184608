# ------------------------------------------------------------------------------
# constraint.sdc    timing constraints of the MDLL logic
# ------------------------------------------------------------------------------

current_design mdll_logic

set ref_period   13.333
set count_period 7.8
set io_fraction  0.2

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name REF_CK   -period $ref_period   [get_ports REF_CK]
create_clock -name REF_SYNC -period $ref_period   [get_ports REF_SYNC]
create_clock -name COUNT    -period $count_period [get_ports COUNT]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# REF_CK is REF_SYNC gated inside refbuf, so the two are one reference and are
# timed together. refbuf drives REF_CK through its gate, one stage behind
# REF_SYNC, and 0.3 ns of uncertainty between them covers that stage.
set_clock_uncertainty -from [get_clocks REF_SYNC] -to [get_clocks REF_CK]   0.3
set_clock_uncertainty -from [get_clocks REF_CK]   -to [get_clocks REF_SYNC] 0.3

# COUNT (the ring divided by 8, at most 128 MHz over the bands) meets the
# reference only through two-flop synchronisers, and the counter value is read
# once it has stopped, so the two are asynchronous.
set_clock_groups -asynchronous \
  -group [get_clocks {REF_CK REF_SYNC}] \
  -group [get_clocks COUNT]

# ------------------------------------------------------------------------------
# Drive, load and derate
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# The detector decides on the rising REF_CK edge of the replaced edge, and
# EARLY settles 0.4 ns at the earliest and about 1.5 ns after that edge.
set_input_delay -clock REF_CK -min 0.4 [get_ports EARLY]
set_input_delay -clock REF_CK -max 1.5 [get_ports EARLY]

set register_inputs [get_ports {REG_ADDR[*] REG_WDATA[*] REG_WE}]
set_input_delay -clock REF_CK -min 0.0 $register_inputs
set_input_delay -clock REF_CK -max [expr {$io_fraction * $ref_period}] $register_inputs

# START enters through synchronisers and RSTN resets every flop ahead of its
# own reset synchroniser, so both are asynchronous. They are timed against
# REF_SYNC only to bound their paths, and hold and removal are not checked.
set asynchronous_inputs [get_ports {START RSTN}]
set_input_delay -clock REF_SYNC -max [expr {$io_fraction * $ref_period}] $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# OFF and the enables derived from it leave the falling REF_SYNC edge and must
# settle before the next rising one, while refbuf's gate is closed, so their
# budget outside is the same fraction of half a period.
set sync_outputs [get_ports {OFF RSTB EN RUN}]
set_output_delay -clock REF_SYNC -min 0.0 $sync_outputs
set_output_delay -clock REF_SYNC -max [expr {$io_fraction * $ref_period / 2}] $sync_outputs

set ref_outputs [get_ports {HOLD FAST TRIM[*] T[*] F[*] DOFS[*] DCAL ERL_EN
                            DIV16 OUT_EN LOCK REG_RDATA[*]}]
set_output_delay -clock REF_CK -min 0.0 $ref_outputs
set_output_delay -clock REF_CK -max [expr {$io_fraction * $ref_period}] $ref_outputs
