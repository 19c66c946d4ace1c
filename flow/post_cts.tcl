# After the clock tree (POST_CTS_TCL): read the SDC again so that the port
# budgets count from the built tree, then repair setup and hold at both
# corners. The flow has unset SDC_FILE by now; FCOUNT_SDC carries the path.

set ::clock_tree_built 1
log_cmd read_sdc $::env(FCOUNT_SDC)
estimate_parasitics -placement
repair_timing_helper
set result [catch { detailed_placement } msg]
if { $result != 0 } {
  error "Detailed placement after the repair failed: $msg"
}
check_placement -verbose
report_worst_slack -max
report_worst_slack -min
