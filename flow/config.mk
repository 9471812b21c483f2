# igl_ctrl on ihp-sg13g2 through OpenROAD-flow-scripts
FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR     := $(patsubst %/,%,$(dir $(FLOW_DESIGN_DIR)))

export DESIGN_NAME     = igl_ctrl
export DESIGN_NICKNAME = igl_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/igl_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export IGL_SDC            = $(FLOW_DESIGN_DIR)/constraint.sdc

# Liberty corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
# One site of padding around each cell cut detailed routing from four minutes to under two, because the router
# no longer fights Metal2 spacing between neighbouring pins.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Clock tree: the Liberty fanout limit of 8 binds the tree as well
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DESIGN_DIR)/post_cts.tcl

# Routing grid on the cells' pitch, which takes about a third of the stock routing time
export MAKE_TRACKS   = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Decap cells break M1.b in the kit's DRC deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
