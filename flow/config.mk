# rico_decim on the ORFS ihp-sg13g2 platform

FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))

export DESIGN_NAME = rico_decim
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/rico_decim.sv)
export SDC_FILE = $(abspath $(FLOW_DIR)constraint.sdc)

# Map for area, because the clock is slow
export ABC_AREA = 1

# Floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70

# Repair at the slow and fast corners, with a hold margin of 100 ps
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cell grid and a lighter layer adjustment
export MAKE_TRACKS = $(abspath $(FLOW_DIR)tracks.tcl)
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Fill with filler cells only, because decap cells before detailed routing leave it unclean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 0
