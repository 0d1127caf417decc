# ---------------------------------------------------------------------------
# config.mk    ORFS design configuration of the controller
# ---------------------------------------------------------------------------

LEVELGATE_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LEVELGATE_ROOT := $(abspath $(LEVELGATE_FLOW)/..)

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME        = levelgate_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(LEVELGATE_ROOT)/rtl/levelgate_ctrl.sv
export SDC_FILE           = $(LEVELGATE_FLOW)/levelgate_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cell grid, which slows detailed routing.
export MAKE_TRACKS   = $(LEVELGATE_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(LEVELGATE_FLOW)/fastroute.tcl

# ---------------------------------------------------------------------------
# Corners and clock tree
# ---------------------------------------------------------------------------
# Repair both corners, since the stock flow repairs only one otherwise.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------------------
# Filler
# ---------------------------------------------------------------------------
# fill_1 and fill_2 only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
