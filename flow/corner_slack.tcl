# Worst slack at each library corner, on the extracted parasitics
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check min_max} {setup max hold min} {
        puts $report [format "%s %s %.4f" $corner $check [sta::worst_slack -corner $corner -$min_max]]
    }
}
close $report

set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete -force $paths
foreach corner $::env(CORNERS) {
    report_checks -corner $corner -path_delay min_max -fields {slew cap fanout} \
        -format full_clock_expanded >> $paths
}
