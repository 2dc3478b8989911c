# ----------------------------------------------------------------------------
# corner_slack.tcl  worst paths of each Liberty corner after extraction
# ----------------------------------------------------------------------------
# The stock final report gives the worst path over all corners only, so each
# corner's worst setup and hold paths of every group are written here.
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
file delete -force $report

foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay min_max -digits 4 >> $report
}
