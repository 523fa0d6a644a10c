# ---------------------------------------------------------------------------
# corner_report.tcl    Worst slack at each corner
# ---------------------------------------------------------------------------

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $report [format "%-8s %-6s %s" corner check slack_ns]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::format_time [sta::worst_slack_scene $scene $min_max] 4]
    puts $report [format "%-8s %-6s %s" $corner $check $slack]
  }
}
close $report
