# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the calibration search
# ----------------------------------------------------------------------------
FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = sar_calibration
export DESIGN_NICKNAME = sar_calibration
export PLATFORM        = ihp-sg13g2

# The flow's default front end, Yosys's own read_verilog -sv, reads this RTL,
# so the slang front end is not used.
export VERILOG_FILES   = $(FLOW_CONFIG_DIR)/../rtl/sar_calibration.sv
export SDC_FILE        = $(FLOW_CONFIG_DIR)/sar_calibration.sdc

# The stage scripts drop SDC_FILE before clock tree synthesis, so the hook
# after the tree reads the constraints under this name.
export DESIGN_SDC      = $(SDC_FILE)

# One thread, so that placement and routing repeat exactly
export NUM_CORES       = 1

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_CONFIG_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree and timing repair
# ----------------------------------------------------------------------------
# The library's fanout limit of 8 holds on the tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Timing is repaired after the tree by the hook, once port budgets have been
# measured against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_CONFIG_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Fill is placed after detailed routing, where the kit's decap cells are not
# clean, so only filler cells are used.
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
