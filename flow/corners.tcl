# worst slack and power of the routed block at each corner, one report for the bench
set path $::env(REPORTS_DIR)/6_corners.rpt
set out [open $path w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    puts $out "corner $corner"
    puts $out "setup_slack_ns [sta::format_time [sta::worst_slack_scene $scene max] 4]"
    puts $out "hold_slack_ns [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}
close $out
foreach corner $::env(CORNERS) {
    set out [open $path a]
    puts $out "power $corner"
    close $out
    report_power -scene $corner -digits 4 >> $path
}
