# ---------------------------------------------------------------------------
# corner_sta.tcl : routed pll_ctrl timed at one corner
# ---------------------------------------------------------------------------

# Run through the flow's own make target, which sets RESULTS_DIR, SDC_FILE
# and the corners' Liberty lists from config.mk.
foreach name {FLOW_CORNER RESULTS_DIR SDC_FILE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "corner_sta: $name is not set"
        exit 1
    }
}
set corner    $::env(FLOW_CORNER)
set lib_list  [string toupper $corner]_LIB_FILES
if {![info exists ::env($lib_list)] || $::env($lib_list) eq ""} {
    puts stderr "corner_sta: no Liberty for corner $corner"
    exit 1
}

# ---------------------------------------------------------------------------
# Design at one corner
# ---------------------------------------------------------------------------
read_db $::env(RESULTS_DIR)/6_final.odb
foreach lib $::env($lib_list) {
    read_liberty $lib
}
read_sdc  $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Recovery and removal of the synchronised resets count as setup and hold.
sta::set_recovery_removal_checks_enabled 1

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------
check_setup -verbose
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end
report_checks -path_delay max
report_checks -path_delay min

puts [format "corner %s setup_slack_ns %.4f" $corner [worst_slack -max]]
puts [format "corner %s hold_slack_ns %.4f"  $corner [worst_slack -min]]
