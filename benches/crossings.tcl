# ---------------------------------------------------------------------------
# crossings.tcl                  block benches at the range crossings
# ---------------------------------------------------------------------------
# Usage: tclsh benches/crossings.tcl CONFIG BENCH ...
#
# Runs each bench at slow with 70 C, at fast with 3.3 V, and at typical
# with the kit's high and with its low resistor and capacitor parameters.
# signoff sim sets supply and temperature but not the passives' corner, so
# the last two rerun signoff's own typical deck, with its start-up file, and
# with the passive parameter files swapped. Every figure is printed as the bench prints it, and a run
# that fails stops the script with a non-zero exit.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set out [file join $root build crossings]
file mkdir $out

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

proc run {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        fail "[join $args] failed: $message (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

if {[llength $argv] < 2} {
    fail "usage: crossings.tcl CONFIG BENCH ..."
}
set argv [lassign $argv config]
if {![file isfile $config]} {
    fail "$config: no such configuration"
}
set passives {
    high {parameters_res_high.spice parameters_cap_high.spice res_high__cap_high}
    low  {parameters_res_low.spice  parameters_cap_low.spice  res_low__cap_low}
}

foreach bench $argv {
    file mkdir [file join $out $bench]

    # supply and temperature crossings
    foreach {name corner at} {slow_70c slow temp=70 fast_3v3 fast vdd=3.3} {
        set folder [file join $out $bench $name]
        set text [run $folder.log signoff sim $config $bench --corner $corner \
            --at $at --out $folder]
        foreach line [split $text \n] {
            if {[string match "$bench *:*" $line]} {
                puts "$bench $name: [string trim [lindex [split $line :] end]]"
            }
        }
    }

    # typical transistors, passives at either end
    set folder [file join $out $bench typical]
    run $folder.log signoff sim $config $bench --corner typical --out $folder
    set decks [glob -nocomplain -directory [file join $folder spec $bench typical] run.sp]
    if {[llength $decks] != 1} {
        fail "no typical deck of $bench under $folder"
    }
    set deck [lindex $decks 0]
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    foreach {name files} $passives {
        lassign $files resistors capacitors rescap
        set swapped [string map [list \
            parameters_res_nom.spice $resistors \
            parameters_cap_nom.spice $capacitors \
            res_typical__cap_typical $rescap] $text]
        if {$swapped eq $text} {
            fail "the typical deck of $bench names no nominal passive files"
        }
        set copy [file join [file dirname $deck] run_$name.sp]
        set channel [open $copy w]
        puts -nonewline $channel $swapped
        close $channel
        set result [run [file rootname $copy].log \
            sh -c "cd [file dirname $copy] && SPICE_USERINIT_DIR=[file join $folder spice] PDK=sky130A ngspice -b [file tail $copy]"]
        foreach line [split $result \n] {
            if {[regexp {^\s*(Error|ERROR)\M|failed!} $line]} {
                fail "$bench with $name passives: [string trim $line]"
            }
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> figure value]} {
                puts "$bench typical_passives_$name: $figure = $value"
            }
        }
    }
}
