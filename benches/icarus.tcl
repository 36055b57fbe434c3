# ---------------------------------------------------------------------------
# icarus.tcl                     Icarus runs of the sequencer benches
# ---------------------------------------------------------------------------

namespace eval icarus {
    variable rtl       rtl/opastim_seq.sv
    variable kit_cells {primitives.v sky130_fd_sc_hd.v}
    variable defines   {FUNCTIONAL UNIT_DELAY=#1}
}

# ---------------------------------------------------------------------------
# Options
# ---------------------------------------------------------------------------
# With no option the bench runs on the RTL. A netlist runs with the kit's
# cell models unless --cells names others.
proc icarus::options {arguments root} {
    variable rtl
    variable kit_cells
    variable defines

    set netlist ""
    set cells   {}
    set folder  ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --netlist {
                if {[llength $arguments] == 0} {
                    error "--netlist needs a file"
                }
                set arguments [lassign $arguments netlist]
            }
            --cells {
                while {[llength $arguments] > 0
                        && ![string match --* [lindex $arguments 0]]} {
                    set arguments [lassign $arguments cell]
                    lappend cells $cell
                }
                if {[llength $cells] == 0} {
                    error "--cells needs at least one file"
                }
            }
            --out {
                if {[llength $arguments] == 0} {
                    error "--out needs a folder"
                }
                set arguments [lassign $arguments folder]
            }
            default {
                error "unknown option '$option'"
            }
        }
    }

    if {$netlist eq ""} {
        if {[llength $cells] > 0} {
            error "--cells needs --netlist"
        }
        set sources [list [file join $root $rtl]]
        set used_defines {}
    } else {
        if {[llength $cells] == 0} {
            if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
                error "PDK_ROOT is not set, so the kit's cell models can't be found"
            }
            set models [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
            foreach cell $kit_cells {
                lappend cells [file join $models $cell]
            }
        }
        set sources [list $netlist {*}$cells]
        set used_defines $defines
    }
    foreach source $sources {
        if {![file isfile $source] || ![file readable $source]} {
            error "$source: no such readable file"
        }
    }

    if {$folder eq ""} {
        if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
            set folder $::env(SIGNOFF_DIR)
        } else {
            set folder [file join $root build logic]
        }
    }
    return [dict create sources [lmap source $sources {file normalize $source}] \
        defines $used_defines folder [file normalize $folder]]
}

# ---------------------------------------------------------------------------
# Compile and run
# ---------------------------------------------------------------------------
# vvp exits 0 after most runtime errors, so the caller judges the log by
# its summary line, and a missing one fails the run.
proc icarus::simulate {setup bench top name} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    if {![file isfile $bench] || ![file readable $bench]} {
        error "$bench: no such readable file"
    }

    set folder [dict get $setup folder]
    file mkdir $folder
    set image       [file join $folder $name.vvp]
    set compile_log [file join $folder $name.compile.log]
    set run_log     [file join $folder $name.log]
    file delete -force $image $run_log

    set command [list iverilog -g2012 -s $top -o $image]
    foreach define [dict get $setup defines] {
        lappend command -D$define
    }
    lappend command [file normalize $bench] {*}[dict get $setup sources]
    if {[catch {exec {*}$command > $compile_log 2>@1}] || ![file isfile $image]} {
        error "compile failed, see $compile_log:\n[tail $compile_log]"
    }

    if {[catch {exec vvp -n $image > $run_log 2>@1}]} {
        error "simulation failed, see $run_log:\n[tail $run_log]"
    }
    set channel [open $run_log r]
    set text [read $channel]
    close $channel
    return $text
}

proc icarus::tail {path} {
    if {[catch {open $path r} channel]} {
        return ""
    }
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-19 end] \n]
}

# ---------------------------------------------------------------------------
# Summary lines
# ---------------------------------------------------------------------------
# A bench ends with one line "LABEL summary: name = N name = N ...", and
# every name asked for must be there as a whole number.
proc icarus::summary {text label names} {
    set lines [regexp -all -inline -line "^\\s*$label summary:.*$" $text]
    if {[llength $lines] == 0} {
        error "no $label summary line, so the bench did not finish"
    }
    if {[llength $lines] > 1} {
        error "more than one $label summary line"
    }
    set line [string trim [lindex $lines 0]]
    set rest [string range $line [string length "$label summary:"] end]
    if {![regexp {^(\s+\w+ = [0-9]+)+\s*$} $rest]} {
        error "garbled $label summary line: $line"
    }
    set found [dict create]
    foreach {-> name value} [regexp -all -inline {(\w+) = ([0-9]+)} $rest] {
        if {[dict exists $found $name]} {
            error "$name is given twice in the $label summary line"
        }
        dict set found $name [scan $value %d]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no $name in the $label summary line: $line"
        }
    }
    return $found
}

proc icarus::count_lines {text prefix} {
    return [llength [regexp -all -inline -line "^$prefix .*$" $text]]
}

# Failed checks of the logic bench. Its FAIL lines stop at a listing limit,
# so they are held only against the count's being zero or not.
proc icarus::failures {text} {
    set summary [summary $text logic {checks failures}]
    set checks   [dict get $summary checks]
    set failures [dict get $summary failures]
    set listed   [count_lines $text FAIL]
    if {$checks == 0} {
        error "the logic bench made no checks"
    }
    if {$failures > $checks} {
        error "the logic bench counts $failures failures in $checks checks"
    }
    if {($failures == 0) != ($listed == 0)} {
        error "the logic bench counts $failures failures but lists $listed"
    }
    if {$listed > $failures} {
        error "the logic bench lists $listed failures but counts $failures"
    }
    return $failures
}

# Output bits unknown after reset. The test shows nothing unless every
# output bit was unknown before it, so known outputs at power-up fail it.
proc icarus::unknowns {text} {
    set summary [summary $text reset {outputs power_up unknowns samples}]
    set outputs  [dict get $summary outputs]
    set power_up [dict get $summary power_up]
    set unknowns [dict get $summary unknowns]
    set listed   [count_lines $text UNKNOWN]
    if {$outputs == 0 || [dict get $summary samples] == 0} {
        error "the reset test sampled nothing"
    }
    if {$power_up != $outputs} {
        error "only $power_up of $outputs output bits were unknown before reset,\
            so the registers did not start unknown"
    }
    if {$unknowns > $outputs} {
        error "the reset test counts $unknowns unknown bits of $outputs"
    }
    if {($unknowns == 0) != ($listed == 0)} {
        error "the reset test counts $unknowns unknown bits but lists $listed samples"
    }
    return $unknowns
}
