# ---------------------------------------------------------------------------
# config.mk    Sequencer design settings for the stock flow
# ---------------------------------------------------------------------------
# DESIGN_CONFIG is passed as an absolute path, so the project root is found
# from it rather than from the flow's own working directory.
PROJECT_DIR := $(realpath $(dir $(DESIGN_CONFIG))/..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME     = filtamp_seq
export DESIGN_NICKNAME = filtamp_seq
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(PROJECT_DIR)/rtl/filtamp_seq.sv
export SDC_FILE        = $(PROJECT_DIR)/flow/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the constraints are
# passed a second time under a name of their own.
export FILTAMP_SDC    := $(PROJECT_DIR)/flow/constraint.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES   = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Synthesis maps against the slow corner, where setup is tightest.
export LIB_FILES       = $(SLOW_LIB_FILES)

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.65
export MAKE_TRACKS      = $(PROJECT_DIR)/flow/make_tracks.tcl

# ---------------------------------------------------------------------------
# Clock tree and repair
# ---------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the clock tree as well, so leaves hold
# eight sinks at most and the root is buffered along its length.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.1

# Port delays are taken from the built tree, so timing repair after CTS runs
# in POST_CTS_TCL once the constraints are read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_DIR)/flow/post_cts.tcl

# ---------------------------------------------------------------------------
# Routing and fill
# ---------------------------------------------------------------------------
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
