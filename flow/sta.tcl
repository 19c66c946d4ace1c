# Final timing of the routed fcount at one library corner (flow/run.sh runs it
# once for the slow corner and once for the fast one, each in its own
# openroad session). Parasitics are extracted afresh from the routed database
# with the kit's OpenRCX rules for that corner, and the SDC (with its 5%
# derate) is read as the flow read it.
#
# Environment: FCOUNT_CORNER, FCOUNT_ODB, FCOUNT_LIB, FCOUNT_RCX, FCOUNT_SDC,
# FCOUNT_OUT (a folder for the reports).
# Last line on success: "fcount_sta CORNER setup_slack_ns=X hold_slack_ns=Y".

foreach name {FCOUNT_CORNER FCOUNT_ODB FCOUNT_LIB FCOUNT_RCX FCOUNT_SDC FCOUNT_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}
set corner $::env(FCOUNT_CORNER)
set out $::env(FCOUNT_OUT)
set spef $out/fcount_$corner.spef

# DESIGN
read_liberty $::env(FCOUNT_LIB)
read_db $::env(FCOUNT_ODB)

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FCOUNT_RCX)
write_spef $spef
read_spef $spef

# CONSTRAINTS
# The tree is built, so the SDC sets propagated clocks and counts port budgets
# from the mean clock arrival. A load set after the SPEF is timed only once
# the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(FCOUNT_SDC)
read_spef $spef

# CHECKS
# Anything unclocked or unconstrained would drop out of the slacks, so it
# fails the run.
set check_file $out/check_setup_$corner.rpt
sta::redirect_file_begin $check_file
check_setup -verbose
sta::redirect_file_end
set checks [open $check_file]
set check_text [string trim [read $checks]]
close $checks
if {$check_text ne ""} {
  puts stderr "sta.tcl: check_setup at $corner is not clean ($check_file):\n$check_text"
  exit 1
}

# REPORTS
set rpt $out/sta_$corner.rpt
sta::redirect_file_begin $rpt
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_tns -digits 3
report_clock_skew -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_design_area
sta::redirect_file_end

# FIGURES
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
foreach {kind value} [list setup $setup hold $hold] {
  if {![string is double -strict $value] || abs($value) > 1000.0} {
    puts stderr "sta.tcl: no $kind slack at $corner (got $value): no constrained path"
    exit 1
  }
}
puts [format "fcount_sta %s setup_slack_ns=%.4f hold_slack_ns=%.4f" $corner $setup $hold]
