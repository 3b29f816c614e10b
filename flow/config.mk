# ---------------------------------------------------------------------------
# config.mk    Stock flow settings of the sequencer
# ---------------------------------------------------------------------------
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/sequencer.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# The flow repairs both Liberty corners at once, not the typical one alone.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# The core is far larger than the cells need, because the power ring of the
# platform needs a core of at least 100 um and 20 um around it. The corners
# sit on the 0.48 um site grid and the 3.78 um row grid.
export DIE_AREA  = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74

export PLACE_DENSITY = 0.35

# The platform's tracks are off the cells' pin grid of 0.48 um by 0.42 um.
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------------------
# Route and fill
# ---------------------------------------------------------------------------
export OR_SEED = 42

# Fill is placed after detailed routing, which never sees it, so decap cells
# are left out. They carry Metal1 between the rails, and fill cells do not.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
