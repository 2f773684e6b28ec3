# ============================================================================
# post_cts.tcl        timing repair on the built clock tree
# ============================================================================

# at_mean_arrival in the SDC gives the port budgets reference pins on the
# tree only once the tree is marked built, so the constraints are read again.
set ::clock_tree_built 1
source $::env(LAG_SDC)

# Setup and hold repair
repair_timing_helper

# Legal placement
detailed_placement
check_placement -verbose
