# kenthal_cal on the IHP SG13G2 stock flow

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = kenthal_cal
export DESIGN_NICKNAME = kenthal_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/kenthal_cal.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Yosys' own Brent-Kung carry trees in place of the flow's Kogge-Stone map, which costs about
# 1,100 more cells here, and the synthesis buffers removed before placement, which buffers again
# where it must
export SYNTH_OPERATIONS_ARGS = -flatten
export REMOVE_ABC_BUFFERS = 1

# Floorplan and placement
# A site of padding each side of a cell gives Metal2 room for pin access
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Timing at the slow and fast Liberty corners
# The hold margin covers the difference between the flow's wire estimates and the extraction
# that the figures use, about 16 ps on the register-to-register paths of the rotating registers.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.03
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' grid, with less global routing capacity on each layer
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill cells only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
