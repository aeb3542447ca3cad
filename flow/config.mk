export PLATFORM    = ihp-sg13g2
export DESIGN_NAME = wicaptrim_sar

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)

# flow.tcl writes the step scripts into the work area
FLOW_HOOKS ?= $(WORK_HOME)/hooks

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/wicaptrim_sar.sv
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc
export ABC_AREA           = 1

# Corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.75

# Clock tree
# The kit's Liberty allows a fanout of 8, and that limit binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair runs once the tree is built, from the SDC read again. The flow drops SDC_FILE
# before that point, so the path is passed under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export WICAPTRIM_SDC          = $(SDC_FILE)
export POST_CTS_TCL           = $(FLOW_HOOKS)/post_cts.tcl

# Routing
export MAKE_TRACKS   = $(FLOW_HOOKS)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_HOOKS)/fastroute.tcl

# Fillers go in ahead of detailed routing, which keeps them clean. Decaps are left out.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_HOOKS)/fill.tcl
