# Worst paths at each corner after extraction, read by flow/report.py
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_report w]

proc corner_section { title } {
  upvar 1 corner_report corner_report
  set channel [open $corner_report a]
  puts $channel "\n=========================================================================="
  puts $channel $title
  puts $channel "--------------------------------------------------------------------------"
  close $channel
}

foreach corner $::env(CORNERS) {
  corner_section "corner $corner setup"
  report_checks -corner $corner -path_delay max -format full_clock_expanded \
    -digits 4 >> $corner_report

  corner_section "corner $corner hold"
  report_checks -corner $corner -path_delay min -format full_clock_expanded \
    -digits 4 >> $corner_report

  corner_section "corner $corner strobe"
  report_checks -corner $corner -to [get_ports strobe] -path_delay min_max \
    -format full_clock_expanded -digits 4 >> $corner_report
}
