# PROJECT_ROOT is exported by benches/flow.sh
export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES       = $(PROJECT_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE            = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND  = slang

# timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# floorplan
# The power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# tracks on the cells' grid
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells next to other cells break M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
