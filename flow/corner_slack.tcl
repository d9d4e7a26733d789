# Worst slack of each corner

set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report_file w]

# Report each check at each corner
# Setup takes recovery along and hold takes removal, as OpenSTA groups them.
foreach corner $::env(CORNERS) {
    foreach {check path_delay} {setup max hold min} {
        set stream [open $report_file a]
        puts $stream "check $check corner $corner"
        close $stream
        report_checks -path_delay $path_delay -corner $corner -format slack_only -digits 4 \
            >> $report_file
    }
}

# Keep the worst paths beside them
set paths_file $::env(REPORTS_DIR)/6_corner_paths.rpt
close [open $paths_file w]
foreach corner $::env(CORNERS) {
    report_checks -path_delay min_max -corner $corner -fields {slew cap fanout} \
        -format full_clock_expanded >> $paths_file
}
