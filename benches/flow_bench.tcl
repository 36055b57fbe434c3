# ---------------------------------------------------------------------------
# flow_bench.tcl                 sequencer flow, violations and slack
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches flow_reports.tcl]
source [file join $root benches measure.tcl]

proc fail {message} {
    puts stderr "flow_bench: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc read_report {path} {
    if {[catch {flow_reports::read_text $path} text]} {
        fail $text
    }
    return $text
}

set folder  [file normalize [environment SIGNOFF_DIR]]
set kit_lib [file join [environment PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd lib]
set work    [file join $root build flow]
set results [file join $work results sky130hd opastim_seq base]
set reports [file join $work reports sky130hd opastim_seq base]
set logs    [file join $work logs sky130hd opastim_seq base]
file mkdir $folder

# The corners' views match the flow's SLOW_LIB_FILES and FAST_LIB_FILES.
set views {
    slow sky130_fd_sc_hd__ss_n40C_1v60
    fast sky130_fd_sc_hd__ff_n40C_1v95
}

# Flow from source
set start [clock seconds]
if {[catch {exec tclsh [file join $root flow flow.tcl] >& [file join $folder flow.out]}]} {
    fail "the flow failed, see [file join $folder flow.out] and [file join $work flow.log]"
}
puts "flow: [expr {[clock seconds] - $start}] s"

# Timing, one corner a session
set slack [dict create]
dict for {corner library} $views {
    set report [file join $folder sta_$corner.rpt]
    file delete $report
    set ::env(FLOW_LIBERTY) [file join $kit_lib $library.lib]
    set ::env(FLOW_RESULTS) $results
    set ::env(FLOW_SDC)     [file join $root flow opastim_seq.sdc]
    set ::env(FLOW_REPORT)  $report
    if {[catch {exec openroad -exit -no_init [file join $root benches flow_sta.tcl] \
            >& [file join $folder sta_$corner.log]}]} {
        fail "OpenSTA failed at $corner, see [file join $folder sta_$corner.log]"
    }
    dict set slack $corner [read_report $report]
}

# Figures
if {[catch {
    set router [flow_reports::router_violations \
        [read_report [file join $logs 5_2_route.log]] \
        [read_report [file join $reports 5_route_drc.rpt]]]
    set klayout [flow_reports::klayout_violations [read_report [file join $reports 6_drc.lyrdb]]]
    set setup [flow_reports::worst_slack [dict get $slack slow] max [dict get $views slow]]
    set hold  [flow_reports::worst_slack [dict get $slack fast] min [dict get $views fast]]
} message]} {
    fail $message
}

# Final netlist in the logic bench
# The bench's listed failures go to netlist.err, its logs to netlist/.
set netlist_folder [file join $folder netlist]
if {[catch {exec tclsh [file join $root benches logic.tcl] \
        --netlist [file join $results 6_final.v] --out $netlist_folder \
        2> [file join $folder netlist.err]} text]} {
    fail "the logic bench failed on the final netlist, see [file join $folder netlist.err]"
}
if {[catch {measure::values $text {failures}} netlist]} {
    fail "the logic bench on the final netlist: $netlist"
}

puts "detailed router: $router violations, KLayout DRC (the flow's deck with its front-end rules on): $klayout violations"
puts "violations = [expr {$router + $klayout}]"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "netlist_failures = [dict get $netlist failures]"
