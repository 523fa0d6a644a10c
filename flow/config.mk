# ---------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the controller
# ---------------------------------------------------------------------------

export DESIGN_NAME     = gemlin_ctrl
export DESIGN_NICKNAME = gemlin_ctrl
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES      = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis aims at the ref/4 logic, since the SDC's periods are expressions
export ABC_CLOCK_PERIOD_IN_PS = 7143

# ---------------------------------------------------------------------------
# Corners and repair
# ---------------------------------------------------------------------------

# The stock flow repairs one corner unless both are loaded, and hold is
# repaired to 50 ps so that routing leaves some margin
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree's leaves as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

# The platform's tracks miss the cells' grid, which slows routing
export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Decap cells placed as fill break detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------------------
# Hooks
# ---------------------------------------------------------------------------

export PRE_SYNTH_TCL         = $(FLOW_DIR)clock_root.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_report.tcl
