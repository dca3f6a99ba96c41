# worst slack at each corner, after extraction
set corner_file [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $worst == "" } {
      error "no $check path at the $corner corner"
    }
    puts $corner_file "$corner $check slack [sta::format_time [$worst slack] 4]"
  }
}
close $corner_file
