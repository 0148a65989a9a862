# Worst slack at each corner and antenna violations of the routed design

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb

# The committed SDC, so that its derates apply exactly as written
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# The flow extracts at nominal only, so both corners read that one file.
foreach corner $::env(CORNERS) {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

set report [open $::env(REPORTS_DIR)/final_timing.rpt w]
foreach corner $::env(CORNERS) {
    puts $report "$corner setup_slack_ns [format %.4f [worst_slack -max -corner $corner]]"
    puts $report "$corner hold_slack_ns [format %.4f [worst_slack -min -corner $corner]]"
}
check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.log
puts $report "antenna_violations [ant::antenna_violation_count]"
close $report

# Worst paths for the log
report_checks -path_delay max -scenes slow -format full_clock_expanded
report_checks -path_delay min -scenes fast -format full_clock_expanded
