# SLACK AT EACH CORNER
# The flow's own figures are the worst of both corners. This report keeps the corners apart,
# from the same session, parasitics and constraints.
set corner_report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
file delete -force $corner_report
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        report_checks -path_delay $side -scenes $corner -digits 4 >> $corner_report
    }
}
