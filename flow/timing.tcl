# ============================================================
# timing.tcl -- one-corner timing of the routed dsm_ctrl
# ============================================================

read_db      $::env(DSM_ODB)
read_liberty $::env(DSM_LIB)

# The SDC sees the tree as built, so its port budgets follow the clock
# arrival, and the SPEF is read after it because a later set_load is timed
# without parasitics until the SPEF is read again.
set ::clock_tree_built 1
read_sdc  $::env(DSM_SDC_FILE)
read_spef $::env(DSM_SPEF)

# ------------------------------------------------------------ reports
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}

puts [format "setup_slack_ns = %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold_slack_ns = %.4f"  [expr {[sta::worst_slack_cmd min] * 1e9}]]
