# Worst slack of each corner

set report [open $::env(REPORTS_DIR)/6_corner_slacks.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack]
    if {[llength $ends] == 0} {
      error "no $check path at the $corner corner"
    }
    # Read the slack of the path end. The slack of its path, once the paths
    # are found for one scene, read minus the arrival time for setup.
    set slack [sta::format_time [[lindex $ends 0] slack] 4]
    puts $report "$corner $check $slack"
  }
}
close $report
