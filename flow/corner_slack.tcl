# Worst slack at each corner

set corner_report [open $::env(REPORTS_DIR)/corner_slack.rpt w]

# Time each corner alone
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts $corner_report [format "%s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
}

close $corner_report
