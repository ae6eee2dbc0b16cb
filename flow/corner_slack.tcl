# CORNER SLACK TABLE
# The final report gives only the worst over both corners; run.py reads each from here.
set table [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -corner $corner -path_delay $delay -sort_by_slack] 0]
    if { $path == "" } {
      close $table
      error "no constrained $check path at corner $corner"
    }
    puts $table "$corner $check [get_property $path slack]"
  }
}
close $table
