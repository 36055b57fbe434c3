# ---------------------------------------------------------------------------
# flow_sta.tcl                   one corner's timing of the routed sequencer
# ---------------------------------------------------------------------------
# Run by openroad with FLOW_LIBERTY, FLOW_RESULTS, FLOW_SDC and FLOW_REPORT
# set. One Liberty view is loaded, so nothing of the other corner leaks in.

foreach name {FLOW_LIBERTY FLOW_RESULTS FLOW_SDC FLOW_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "flow_sta: $name is not set"
        exit 1
    }
}
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db      [file join $results 6_final.odb]
read_spef    [file join $results 6_final.spef]

set ::clock_tree_built 1
source $::env(FLOW_SDC)

set report [open $::env(FLOW_REPORT) w]
puts $report "library [get_name [lindex [get_libs *] 0]]"
puts $report "clocks [llength [all_clocks]]"
close $report

# Reports
report_worst_slack -max -digits 4 >> $::env(FLOW_REPORT)
report_worst_slack -min -digits 4 >> $::env(FLOW_REPORT)
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $::env(FLOW_REPORT)
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $::env(FLOW_REPORT)
report_check_types -max_slew -max_capacitance -violators >> $::env(FLOW_REPORT)
