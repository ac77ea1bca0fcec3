export DESIGN_NAME = lna_selftest
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/lna_selftest.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/lna_selftest/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The stock grid needs a core wider than about 80 um for its TopMetal straps.
export DIE_AREA  = 0 0 130 130
export CORE_AREA = 20 20 110 110
export PLACE_DENSITY = 0.6

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# Tracks on the cells' own grid, and a lighter layer adjustment, to keep the router on grid.
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/lna_selftest/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/lna_selftest/fastroute.tcl

# Fill without decap cells, which the detailed router then leaves clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
