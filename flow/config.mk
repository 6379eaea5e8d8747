export DESIGN_NAME = pll_logic
export PLATFORM    = ihp-sg13g2

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

# SOURCES
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/,$(shell cat $(PROJECT_DIR)/rtl/files.f))
export SDC_FILE      = $(PROJECT_DIR)/flow/constraint.sdc

# Yosys' own reader stops on a loop variable declared inside a function (band_search.sv).
export SYNTH_HDL_FRONTEND = slang

# Area mapping, because speed mapping adds about 1,400 buffers that 50 MHz does not need, and detailed
# routing, the longest step, grows with every cell.
export ABC_AREA = 1

# CORNERS
# The stock flow repairs one corner unless both are listed.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.55

# The platform's Metal1 to Metal5 tracks miss the cell grid, so they are made afresh.
export MAKE_TRACKS   = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays count from the built tree, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_DIR)/flow/post_cts.tcl
export PLL_SDC                = $(SDC_FILE)

# REPAIR
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FINISH
# Fill goes in after detailed routing, where decap cells are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
