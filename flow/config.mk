FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = wraref_trimreg
export DESIGN_NICKNAME = wraref_trimreg
export PLATFORM        = ihp-sg13g2

# slang frontend
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/wraref_trimreg.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# repair corners, with the Liberty the bench times with
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.1

# die and core on the 0.48 x 0.42 um track grid, the core's rows on the 3.78 um row grid.
# A row's height above and below the core is kept for the pins' routing, and the cells
# take 85 % of the core.
export DIE_AREA  = 0 0 40.32 41.58
export CORE_AREA = 0.96 3.78 39.36 37.8
export PLACE_DENSITY = 0.90

# own power grid and pin sides
export PDN_TCL        = $(FLOW_DIR)/pdn.tcl
export IO_CONSTRAINTS = $(FLOW_DIR)/io.tcl

# tracks and global routing
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# the Liberty fanout limit of 8 applies to the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 1
