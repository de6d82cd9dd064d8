define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

set report [open $::env(SLACK_REPORT) w]
foreach corner {slow fast} {
  puts $report [format "corner %s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $report [format "corner %s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $report

report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded
report_check_types -violators
