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

# DRC deck
# The flow's KLayout deck runs from a copy on one thread, because the
# machine is shared, and with its front-end rules on, which the stock deck
# leaves off.
set deck [file join $env(FLOW_HOME) platforms sky130hd drc sky130hd.lydrc]
set channel [open $deck r]
set text [read $channel]
close $channel
foreach {pattern replacement} {
    {^threads\(\d+\)}      {threads(1)}
    {^FEOL(\s*)= false}      {FEOL\1= true}
} {
    if {[regsub -line $pattern $text $replacement text] != 1} {
        puts stderr "flow: $deck has no single line matching $pattern"
        exit 1
    }
}
set drc_deck [file join $work sky130hd_drc.lydrc]
set channel [open $drc_deck w]
puts -nonewline $channel $text
close $channel

# Flow and KLayout DRC
set log [file join $work flow.log]
if {[catch {exec {*}$make finish drc KLAYOUT_DRC_FILE=$drc_deck >& $log}]} {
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
