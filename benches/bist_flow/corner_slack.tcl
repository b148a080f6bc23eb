# WORST SLACK AT EACH CORNER
set report_file $::env(REPORTS_DIR)/bist_corner_slack.rpt
set report [open $report_file w]
foreach corner $::env(CORNERS) {
  puts $report [format "corner %s setup %.4f" $corner [worst_slack -corner $corner -max]]
  puts $report [format "corner %s hold %.4f" $corner [worst_slack -corner $corner -min]]
}
close $report

foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded >> $report_file
}
