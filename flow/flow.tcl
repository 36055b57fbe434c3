#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# flow.tcl                       sequencer through the stock ORFS flow
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]

set make [list make -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=$cores]

# Fresh run
file delete -force $work
file mkdir $work

# One-thread DRC deck
# The machine is shared, so the flow's KLayout deck runs from a copy with
# its threads(4) set to one.
set deck [file join $env(FLOW_HOME) platforms sky130hd drc sky130hd.lydrc]
set channel [open $deck r]
set text [read $channel]
close $channel
if {[regsub -line {^threads\(\d+\)} $text {threads(1)} text] != 1} {
    puts stderr "flow: $deck does not set its threads in one line"
    exit 1
}
set one_thread [file join $work sky130hd_one_thread.lydrc]
set channel [open $one_thread w]
puts -nonewline $channel $text
close $channel

# Flow and KLayout DRC
set log [file join $work flow.log]
if {[catch {exec {*}$make finish drc KLAYOUT_DRC_FILE=$one_thread >& $log}]} {
    puts stderr "flow: the flow failed, see $log"
    exit 1
}

set results [file join $work results sky130hd opastim_seq base]
foreach name {6_final.odb 6_final.gds 6_final.spef 6_final.v} {
    if {![file exists [file join $results $name]]} {
        puts stderr "flow: no $name in $results"
        exit 1
    }
}
