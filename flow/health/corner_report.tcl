# Worst setup and hold slack at each corner, in sections laid out as the flow's own reports
set filename $::env(REPORTS_DIR)/6_health_corners.rpt
close [open $filename w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report [open $filename a]
    puts $report "\n=========================================================================="
    puts $report "health $corner $check"
    puts $report "--------------------------------------------------------------------------"
    close $report
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $filename
  }
}
