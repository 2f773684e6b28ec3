# ============================================================================
# repair.mk        timing repair and clock tree of both lag blocks
# ============================================================================

# Read by blocks/lag/config.mk and blocks/lag/kit/config.mk, each of which
# sets SDC_FILE, SLOW_LIB_FILES, FAST_LIB_FILES and CTS_BUF_DISTANCE first.

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

# Synthesis maps on the typical Liberty, and every later step repairs at the
# slow and the fast corner.
export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Leaves of eight registers keep each clock net within the fanout of eight.
# The port budgets follow the built tree, so timing is repaired after the
# tree only once the SDC has been read again. SDC_FILE is unset when the
# step scripts run, so that step reads the constraints under a name of its
# own.
export CTS_CLUSTER_SIZE       = 8
export CTS_CLUSTER_DIAMETER   = 60
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LAG_DIR)/post_cts.tcl
export LAG_SDC               := $(SDC_FILE)
