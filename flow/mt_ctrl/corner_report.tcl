# ----------------------------------------------------------------------------
# corner_report.tcl      worst setup and hold path of each corner
# ----------------------------------------------------------------------------

set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
    foreach path_delay {max min} {
        report_checks -corner $corner -path_delay $path_delay \
            -digits 3 -format full_clock_expanded >> $corner_report
    }
}
