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

# the core (64.3 x 60.5 um) is just wide enough for the stock power grid's TopMetal straps.
# Its corners lie on the 0.48 x 0.42 um track grid and the 3.78 um row grid, at least
# CORE_MARGIN (17.5 um) inside the die to leave room for the TopMetal rings.
export DIE_AREA  = 0 0 104.64 105.84
export CORE_AREA = 20.16 22.68 84.48 83.16
export PLACE_DENSITY = 0.60

# tracks and global routing
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# the Liberty fanout limit of 8 applies to the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 1
