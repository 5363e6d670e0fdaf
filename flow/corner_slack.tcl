# ---------------------------------------------------------------------------
# corner_slack.tcl      worst slack of each path group at each corner
# ---------------------------------------------------------------------------

# Runs in the final report's session, so the routed design is timed with the
# extracted parasitics and the constraints that the flow carried through.
set report [open $::env(REPORTS_DIR)/corner_slack.rpt w]
puts $report "# corner check endpoint slack_ns"

foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        foreach path [find_timing_paths -path_delay $side -corner $corner] {
            set endpoint [get_full_name [get_property $path endpoint]]
            puts $report [format "%-5s %-5s %-40s %9.4f" $corner $check $endpoint [get_property $path slack]]
        }
    }
}

close $report
