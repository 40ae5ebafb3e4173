# SAWDEX pattern logic in ORFS

export DESIGN_NAME = sawdex_pattern
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# Sources
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Corners
# The flow repairs only the corners it is given, so both ends are named
# with their own Liberty. Synthesis still maps at typical.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.70
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# The Liberty's fanout limit of 8 holds on the clock nets too. Leaf clusters
# therefore stay at 8 sinks, and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair
# The port delays count from the built tree. The SDC is therefore read again
# after clock tree synthesis, and the timing repair of that stage runs in the
# hook, after the new port delays. SDC_FILE is unset by then, so the hook
# finds the SDC as PATTERN_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export PATTERN_SDC            = $(FLOW_DIR)/constraint.sdc
export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.05
export TNS_END_PERCENT        = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill
# The platform's list holds decap cells, whose Metal1 fills the row. The
# filler step runs after detailed routing, which never saw that metal, so
# only the plain fill cells are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
