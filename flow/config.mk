export DESIGN_NAME = liftick_ctrl
export PLATFORM = ihp-sg13g2

LIFTICK_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export LIFTICK_ROOT := $(abspath $(LIFTICK_FLOW)/..)

# every rtl/*.sv present at run time, read by yosys-slang
export VERILOG_FILES = $(sort $(wildcard $(LIFTICK_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LIFTICK_FLOW)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10670

# the flow unsets SDC_FILE before the tree is built, so the script after it reads this name
export LIFTICK_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(LIFTICK_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(LIFTICK_FLOW)/fastroute.tcl

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20

# repair after the tree against the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LIFTICK_FLOW)/post_cts.tcl
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# finish
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(LIFTICK_FLOW)/final_report.tcl
