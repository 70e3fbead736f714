# rico_decim routed timing at one corner

foreach name {DECIM_RESULTS DECIM_LIBERTY DECIM_CORNER} {
    if {![info exists env($name)]} {
        puts "decim_flow: $name is not set"
        exit 1
    }
}
set results $env(DECIM_RESULTS)

# Load the routed block with its extracted parasitics
read_liberty $env(DECIM_LIBERTY)
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# Refuse a block with nothing to time
set endpoints [sta::endpoint_count]
if {$endpoints == 0} {
    puts "decim_flow: no timing endpoint"
    exit 1
}
check_setup -verbose -unconstrained_endpoints -no_clock -loops

# Report the worst paths and slacks in ns
puts "decim_flow: corner $env(DECIM_CORNER), $endpoints endpoints"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts [format "decim_flow: slack %s setup %.4f" $env(DECIM_CORNER) [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "decim_flow: slack %s hold %.4f" $env(DECIM_CORNER) [sta::time_sta_ui [sta::worst_slack_cmd min]]]
