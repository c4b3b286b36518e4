# Worst slack of each path group of the routed aurel_ctrl, at each library corner
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

proc note {report text} {
    set channel [open $report a]
    puts $channel $text
    close $channel
}

set report $::env(REPORTS_DIR)/slack_by_corner.rpt
file delete $report
foreach corner $::env(CORNERS) {
    note $report "corner $corner"
    note $report "setup"
    report_checks -path_delay max -corner $corner -format slack_only -digits 4 >> $report
    note $report "hold"
    report_checks -path_delay min -corner $corner -format slack_only -digits 4 >> $report
}
