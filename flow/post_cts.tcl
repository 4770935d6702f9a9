# ============================================================
# post_cts.tcl -- port budgets and repair on the built tree
# ============================================================

set ::clock_tree_built 1
source $::env(DSM_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
