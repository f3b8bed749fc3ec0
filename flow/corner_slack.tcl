# Worst paths at each corner

set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete -force $corner_report

foreach corner $::env(CORNERS) {
  set stream [open $corner_report a]
  puts $stream "corner $corner"
  close $stream
  report_checks -path_delay max -corner $corner -format end -digits 3 >> $corner_report
  report_checks -path_delay min -corner $corner -format end -digits 3 >> $corner_report
}
