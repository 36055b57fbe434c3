# ---------------------------------------------------------------------------
# measure.tcl                    figures computed from ngspice results
# ---------------------------------------------------------------------------

namespace eval measure {}

proc measure::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# ngspice output
# Every name asked for must appear exactly once as "name = number", as
# print and meas write it. A failed measure keeps its old value in ngspice,
# so a name printed twice is refused rather than guessed at.
proc measure::values {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S*)(.*)$} $line -> name value rest]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$name is printed more than once"
        }
        if {![is_number $value] || ![regexp {^(\s+(from|to|at)=\s*\S+)*\s*$} $rest]} {
            error "$name is not a number: [string trim $line]"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no value for $name"
        }
    }
    return $found
}

proc measure::read_values {path names} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such readable file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {values $text $names} message]} {
        error "$path: $message"
    }
    return $message
}

# Phase pair
# Output current is positive leaving the stage, so the cathodic value must
# be negative and the anodic one positive. A swapped phase or probe fails.
proc measure::magnitudes {cathodic anodic} {
    if {![is_number $cathodic] || ![is_number $anodic]} {
        error "phase values must be numbers: $cathodic $anodic"
    }
    if {$cathodic >= 0 || $anodic <= 0} {
        error "cathodic value $cathodic must be negative and anodic value\
            $anodic positive"
    }
    return [list [expr {-$cathodic}] $anodic]
}

# Charge imbalance
proc measure::imbalance_pct {cathodic anodic} {
    if {![is_number $cathodic] || ![is_number $anodic]} {
        error "charges must be numbers: $cathodic $anodic"
    }
    if {$cathodic <= 0 || $anodic <= 0} {
        error "charges must be positive magnitudes: $cathodic $anodic"
    }
    return [expr {abs($cathodic - $anodic) / $cathodic * 100.0}]
}

# ngspice log
# ngspice goes on after many errors and exits 0, so the log is searched for
# the messages that void a run. A failed measure is among them.
proc measure::log_errors {text} {
    set patterns {
        {^\s*(Error|ERROR|Fatal|FATAL)\M}
        {(?i)^\s*error:}
        {simulation\(s\) aborted}
        {Timestep too small}
        {no such command}
        {is not a valid .* line, ignored}
        {^\s*Undefined parameter}
        {Unable to open}
        {Could not find}
        {Message: .*(failed to|cannot open)}
        {^\s*Too (few|many) parameters for subcircuit}
        {(?i)^\s*\.?meas(ure)?\s.*failed!}
    }
    set found {}
    foreach line [split $text \n] {
        foreach pattern $patterns {
            if {[regexp $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# ngspice start-up
# Command benches write the sign-off decks' start-up lines into their run
# folder and start ngspice there, so a run by hand gets the same options.
# Without ngbehavior=hsa the kit's subcircuits took 8 to 18 s to expand
# instead of 3 s.
proc measure::start_up {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
}
