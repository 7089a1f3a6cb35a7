# The stock final report gives the worst slack over both corners, so each corner is reported on its own here.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set handle [open $report w]
puts $handle "time unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
close $handle

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set handle [open $report a]
    puts $handle "corner $corner $delay"
    close $handle
    report_checks -scenes $corner -path_delay $delay -format slack_only >> $report
  }
}
