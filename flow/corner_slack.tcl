# worst setup and hold slack of each corner, for the flow bench
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "time unit [sta::unit_scale_abbrev_suffix time]"
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    set slack [sta::worst_slack -$check -corner $corner]
    puts $report [format "corner %s worst slack %s %.3f" $corner $check $slack]
  }
}
close $report
