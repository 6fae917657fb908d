# Test controller timing at one library corner

foreach name {TIMING_ODB TIMING_SPEF TIMING_SDC TIMING_LIB TIMING_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "timing: $name is not set"
        exit 1
    }
}

# Load the routed block with its extracted parasitics
read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)
set sta_recovery_removal_checks_enabled 1

# List what is not constrained
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# Report the worst paths, then the figures
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "corner $::env(TIMING_CORNER) setup_slack_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "corner $::env(TIMING_CORNER) hold_slack_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts "corner $::env(TIMING_CORNER) setup_endpoints [llength [sta::endpoints]]"
