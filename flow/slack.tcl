# worst slack by corner
set lecor_rpt [open $::env(REPORTS_DIR)/lecor_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {kind delay} {setup max hold min} {
        set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
        if { $path == "" } {
            error "no $kind path at corner $corner"
        }
        puts $lecor_rpt "$corner $kind [format %.4f [sta::time_sta_ui [$path slack]]]"
    }
}
close $lecor_rpt
