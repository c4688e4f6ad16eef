# WORST SLACK AT EACH CORNER
# The flow's own report gives the worst over both corners only.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete -force $report
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $report a]
    puts $channel "corner $corner $delay"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
