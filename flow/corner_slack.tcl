# Worst setup and hold slack at each corner, on the routed design with its extracted parasitics
set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set path_report $::env(REPORTS_DIR)/6_corner_paths.rpt
set fh [open $slack_report w]
foreach corner $::env(CORNERS) {
  puts $fh "corner $corner"
  puts $fh [format "worst slack max %.4f" [sta::worst_slack -corner $corner -max]]
  puts $fh [format "worst slack min %.4f" [sta::worst_slack -corner $corner -min]]
}
close $fh

# The worst paths behind those numbers, for reading
file delete $path_report
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -fields {slew cap} >> $path_report
  report_checks -corner $corner -path_delay min -fields {slew cap} >> $path_report
}
