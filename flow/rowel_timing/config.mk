# Timing generator through the stock ihp-sg13g2 flow

export DESIGN_NAME = rowel_timing
export PLATFORM = ihp-sg13g2

ROWEL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROWEL_ROOT := $(abspath $(ROWEL_FLOW_DIR)/../..)

export VERILOG_FILES = $(ROWEL_ROOT)/rtl/rowel_timing.sv
export SDC_FILE = $(ROWEL_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# Floorplan
# The core ring takes 17.5 um on each side. The INT-high register and the
# wider count take the cells to about 7,700 um2, 42 % of the core.
export DIE_AREA = 0 0 170 170
export CORE_AREA = 17.5 17.5 152.5 152.5
export PLACE_DENSITY = 0.4
export MAKE_TRACKS = $(ROWEL_FLOW_DIR)/make_tracks.tcl

# Clock tree
# The Liberty fanout limit of 8 holds on the clock net too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(ROWEL_FLOW_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 20

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
