# worst slack at each corner, for the bench
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check limit} {setup -max hold -min} {
        puts $report "$corner $check [format %.4f [sta::worst_slack -corner $corner $limit]]"
    }
}
close $report
