# worst setup and hold paths at each corner on the extracted layout
set report $::env(REPORTS_DIR)/6_corners.rpt
file delete $report
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set out [open $report a]
    puts $out "\n==== $check $corner"
    close $out
    report_checks -path_delay $side -scenes $corner -format full_clock_expanded -digits 4 >> $report
  }
}
