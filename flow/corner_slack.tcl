# worst setup and hold slack of each corner, after the flow's final report
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set stream [open $report w]
foreach corner $::env(CORNERS) {
    foreach {check sense} {setup max hold min} {
        set paths [find_timing_paths -corner $corner -path_delay $sense -sort_by_slack]
        if { [llength $paths] == 0 } {
            puts $stream "$corner $check none"
        } else {
            puts $stream "$corner $check [sta::format_time [[lindex $paths 0] slack] 4]"
        }
    }
}
close $stream
