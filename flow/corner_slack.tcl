# WORST SLACK BY CORNER
# Sourced after the final report, so the extracted parasitics are already read.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set slack [sta::worst_slack -$delay -corner $corner]
    puts $report [format "%s %s_slack_ns %.4f" $corner $check $slack]
  }
}
close $report
