# ---------------------------------------------------------------------------
# config.mk : stock flow settings for the test logic
# ---------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT     := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME        = gabrix_test
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(sort $(wildcard $(ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/gabrix_test.sdc
export OR_SEED            = 1

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA      = 0 0 190 190
export CORE_AREA     = 20 20 170 170
export PLACE_DENSITY = 0.60
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl

# The floorplan removes logic without fanout, and the dummy on tap_q has none.
export PRE_FLOORPLAN_TCL  = $(FLOW_DIR)/preserve.tcl
export POST_FLOORPLAN_TCL = $(FLOW_DIR)/release.tcl

# ---------------------------------------------------------------------------
# Clock tree and repair
# ---------------------------------------------------------------------------
# The kit's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.05

# ---------------------------------------------------------------------------
# Route and fill
# ---------------------------------------------------------------------------
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b, so the fill is filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
