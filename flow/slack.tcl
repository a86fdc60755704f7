# Slack of each corner

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set report $::env(REPORTS_DIR)/7_slack.rpt
close [open $report w]

# Report setup and hold at each corner
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set file [open $report a]
    puts $file "$check $corner"
    close $file
    report_checks -path_delay $path_delay -corner $corner -format slack_only -digits 4 >> $report
  }
}
