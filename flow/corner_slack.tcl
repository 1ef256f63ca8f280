# worst setup and hold slack at each corner, from the routed and extracted design
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set ends [find_timing_paths -path_delay $side -corner $corner -sort_by_slack]
    if {![llength $ends]} {
      error "no $check path at corner $corner"
    }
    puts $report "$check $corner [sta::format_time [[lindex $ends 0] slack] 4]"
  }
}
close $report
