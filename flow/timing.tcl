# =============================================================================
# timing.tcl  routed logic at one library corner
# =============================================================================

source [file join [file dirname [info script]] routed.tcl]

# -----------------------------------------------------------------------------
# Constraints
# -----------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
set sta_recovery_removal_checks_enabled 1

# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------

set report $::env(FLOW_REPORT)
check_setup -verbose > $report
report_checks -path_delay max -group_path_count 3 -digits 3 >> $report
report_checks -path_delay min -group_path_count 3 -digits 3 >> $report
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
