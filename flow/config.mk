# ============================================================================
# config.mk  Stock ORFS asap7 flow settings for kbs_cal
# ============================================================================

FLOW_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export PLATFORM           = asap7
export DESIGN_NAME        = kbs_cal
export DESIGN_NICKNAME    = kbs_cal
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/kbs_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The platform defaults to the fast library, so synthesis is pointed at the
# slow one, and slow stays first because the fast RVT release has extra arcs.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# ----------------------------------------------------------------------------
# Synthesis and floorplan
# ----------------------------------------------------------------------------

# Every path has a whole 4 ns period, so ABC maps for area.
export ABC_AREA           = 1

# The flow maps every carry chain to a Kogge-Stone tree unless synthesis is
# given arguments of its own. Ripple carry meets the period with about 500
# fewer cells, so only the top is named here.
export SYNTH_OPERATIONS_ARGS = -top kbs_cal

# One free site beside every cell cuts the pin-access search of global and
# detailed routing from about 320 to 50 CPU seconds.
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ----------------------------------------------------------------------------
# Repair
# ----------------------------------------------------------------------------

export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0
