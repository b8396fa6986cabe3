# Worst slack at each corner alone, which the final report lumps together
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner {slow fast} {
  puts $report "$corner setup [format %.4f [sta::worst_slack -max -scene $corner]]"
  puts $report "$corner hold [format %.4f [sta::worst_slack -min -scene $corner]]"
}
close $report
