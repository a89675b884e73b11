# Worst slack at each corner

# Write one section per corner and check, in the form of the finish report
set filename $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $filename w]
close $report
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    set report [open $filename a]
    puts $report "\n=========================================================================="
    puts $report "finish report_checks -scenes $corner -path_delay $check"
    puts $report "--------------------------------------------------------------------------"
    close $report
    report_checks -scenes $corner -path_delay $check -format slack_only -digits 4 >> $filename
  }
}
