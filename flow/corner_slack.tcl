# worst slack at each corner, on the extracted parasitics and with the SDC's derates
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $side]
    # no constrained path reads as infinite slack
    if {abs($slack) >= 1e-3} {
      puts $report "worst slack $corner $check none"
    } else {
      puts $report [format "worst slack %s %s %.4f ns" $corner $check [expr {$slack * 1e9}]]
    }
  }
}
close $report

foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -digits 4 >> $::env(REPORTS_DIR)/6_corner_paths.rpt
  report_checks -path_delay min -scenes $corner -digits 4 >> $::env(REPORTS_DIR)/6_corner_paths.rpt
}
