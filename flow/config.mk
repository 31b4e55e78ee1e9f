FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = dhape_ctrl
export PLATFORM    = asap7

# SOURCES
# slang elaborates the tree under DESIGN_NAME alone, so the lane's own RTL beside it is never built.
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang

# SYNTHESIS
# The kit's full-adder cells chain cal_mean's root step into a ripple that misses the slow corner by about
# 300 ps, so adders go to ABC as plain logic and are restructured for the clock period.
export ADDER_MAP_FILE =

# CONSTRAINTS
# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path is passed again under a name of our own.
export SDC_FILE       = $(FLOW_DIR)/dhape_ctrl.sdc
export DHAPE_SDC      = $(FLOW_DIR)/dhape_ctrl.sdc
export DHAPE_CMP_DIV := $(shell sed -n 's/^ *parameter int CMP_DIV *= *\([0-9][0-9]*\).*/\1/p' $(FLOW_DIR)/../rtl/dhape_ctrl.sv)

# CORNERS
# cal_mean's root step misses the slow corner by about 50 ps on regular-threshold cells alone, so
# low-threshold cells are offered to synthesis and timing repair as well.
export ASAP7_USE_VT   = RVT LVT
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN AND PINS
# The die is sized for the pins, about 300 on each of the top and bottom edges, and the core is a third full.
export DIE_AREA       = 0 0 36 36
export CORE_AREA      = 2.16 2.16 33.84 33.84
export PLACE_DENSITY  = 0.40
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# RUN TIME
# Two sites of padding each side in detailed placement leave the router fewer violations to clear, which
# cuts its CPU by a quarter against one site and gives more slack at the slow corner. The flow's own
# metrics and its IR drop analysis are never read, so they are skipped.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2
export SKIP_REPORT_METRICS                = 1
export PWR_NETS_VOLTAGES                  =
export GND_NETS_VOLTAGES                  =

# The clean block routes in four to six passes, so a slip that leaves violations stops at ten instead of 64.
export DETAILED_ROUTE_END_ITERATION       = 10

# TIMING REPAIR
# Port budgets count from the clock tree's mean arrival, so the flow repairs only once the tree is built.
export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
