# ============================================================================
# config.mk  ORFS design settings of ramp_ctrl
# ============================================================================
# RAMP_CTRL_ROOT is the repository root, given by flow/flow.py.

export DESIGN_NAME     = ramp_ctrl
export DESIGN_NICKNAME = ramp_ctrl
export PLATFORM        = ihp-sg13g2

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
export VERILOG_FILES      = $(RAMP_CTRL_ROOT)/rtl/ramp_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(RAMP_CTRL_ROOT)/flow/ramp_ctrl.sdc

# POST_CTS_TCL reads the SDC again once SDC_FILE is unset, so it goes
# under a name of its own.
export RAMP_CTRL_SDC = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Corners and repair
# ----------------------------------------------------------------------------
export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.15
export SETUP_SLACK_MARGIN     = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(RAMP_CTRL_ROOT)/flow/orfs/post_cts.tcl

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(RAMP_CTRL_ROOT)/flow/orfs/make_tracks.tcl

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
export FASTROUTE_TCL = $(RAMP_CTRL_ROOT)/flow/orfs/fastroute.tcl

# Decap cells are left out of the fill to keep detailed routing clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
