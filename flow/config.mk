# dq_top through the stock ORFS flow on asap7
export PLATFORM    = asap7
export DESIGN_NAME = dq_top
export DESIGN_NICKNAME = dq_top

export DQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
RTL_DIR  := $(abspath $(DQ_FLOW_DIR)/../rtl)

# the package first, as the project's Makefile reads it
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/dq_pkg.sv $(filter-out $(RTL_DIR)/dq_pkg.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SDC_FILE      = $(DQ_FLOW_DIR)/constraint.sdc

# synthesis at the slow corner, repair at both
export CORNER     = WC
export ABC_AREA   = 1
# Adders go to ABC as gates. The platform's map to FAx1 and HAxp5 gave ripple chains that missed the word and RX
# clocks by up to 262 ps at slow after placement.
export ADDER_MAP_FILE =
export CORNERS    = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DQ_FLOW_DIR)/post_cts.tcl

# floorplan and placement
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# The 3,309 ports fill 92 % of the slots on M4 and M5 alone, so they go on M6 and M7 as well.
export IO_PLACER_H = M4 M6
export IO_PLACER_V = M5 M7
export GPL_ROUTABILITY_DRIVEN = 0
export GPL_TIMING_DRIVEN      = 0

# run time
export SKIP_LAST_GASP          = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_REPORT_METRICS     = 1
export TNS_END_PERCENT         = 100

# The detailed router takes the access points that global routing found and stored, since no cell moves
# between the two steps (SKIP_INCREMENTAL_REPAIR, no diodes on asap7). Its own pin access took as long again.
export DETAILED_ROUTE_ARGS = -no_pin_access -drc_report_iter_step 5 -verbose 1
