# worst slack at each library, by path type
set corners_report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    puts $corners_report [format "%s %s %.4f" $corner $delay [sta::worst_slack -corner $corner -$delay]]
  }
}
close $corners_report
