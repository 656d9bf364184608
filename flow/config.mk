# ------------------------------------------------------------------------------
# config.mk    ORFS design configuration of the MDLL logic
# ------------------------------------------------------------------------------

# The RTL list and the SDC path come from tools/flow.py, which takes them from
# the project's Makefile and this folder.

export DESIGN_NAME        = mdll_logic
export DESIGN_NICKNAME    = mdll_logic
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(MDLL_RTL)
export SDC_FILE           = $(MDLL_SDC)
export SYNTH_HDL_FRONTEND = slang

# ORFS reads ABC's target from a literal period in the SDC, which this SDC does
# not have. ABC maps with the typical Liberty, so it aims at 5 ns for the
# 13.3 ns reference period that the slow corner must meet.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The kit has no hot Liberty at 1.71 V, so ss at 1.60 V and 100 C stands in
# for the slow corner.
MDLL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(MDLL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(MDLL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.55
