# ---------------------------------------------------------------------------
# trim.tcl                       mirror trim code from two phase currents
# ---------------------------------------------------------------------------

namespace eval trim {
    variable ratio_base    0.94
    variable ratio_step    0.0075
    variable code_first    0
    variable code_last     15
    variable code_measured 8
    variable names         {i_cathodic i_anodic}
}

# Mirror ratio
proc trim::ratio {code} {
    variable ratio_base
    variable ratio_step
    return [expr {$ratio_base + $ratio_step * $code}]
}

# Input file
proc trim::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc trim::read_currents {path} {
    variable names

    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such readable file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set currents [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }

        # ngspice may follow a measure with its window (from= to=, at=)
        set window {(\s+(from|to|at)=\s*\S+)*}
        if {![regexp "^(\\w+)\\s*=\\s*(\\S+)$window\$" $line -> name value]} {
            error "$path:$number: not a 'name = value' line: $line"
        }
        if {$name ni $names} {
            error "$path:$number: unknown name $name (expected [join $names { and }])"
        }
        if {[dict exists $currents $name]} {
            error "$path:$number: $name given twice"
        }
        if {![is_number $value]} {
            error "$path:$number: $name is not a number: $value"
        }
        if {$value <= 0} {
            error "$path:$number: $name must be a positive magnitude in amperes: $value"
        }
        dict set currents $name $value
    }

    foreach name $names {
        if {![dict exists $currents $name]} {
            error "$path: no value for $name"
        }
    }
    return $currents
}

# Trim code
# The anodic current at code k is i_anodic ratio(k) / ratio(8), and the
# map is linear, so the nearest code is the rounded solution of
# i_anodic ratio(k) / ratio(8) = i_cathodic.
proc trim::code {cathodic anodic} {
    variable ratio_base
    variable ratio_step
    variable code_first
    variable code_last
    variable code_measured

    foreach value [list $cathodic $anodic] {
        if {![is_number $value] || $value <= 0} {
            error "phase currents must be positive numbers: $cathodic $anodic"
        }
    }

    set wanted [expr {[ratio $code_measured] * $cathodic / $anodic}]
    set exact [expr {($wanted - $ratio_base) / $ratio_step}]
    if {$exact < $code_first - 0.5 || $exact > $code_last + 0.5} {
        set percent [format %+.2f [expr {($anodic / $cathodic - 1.0) * 100.0}]]
        error "anodic current off the cathodic one by $percent %, outside\
            the trim range (exact code [format %.2f $exact], codes\
            $code_first to $code_last)"
    }
    set nearest [expr {int(floor($exact + 0.5))}]
    return [expr {min(max($nearest, $code_first), $code_last)}]
}

# Trimmed charge
# A trim code that reached the mirror moves the anodic charge by the map's
# ratio of that code to code 8. Returns the deviation in percent, and
# refuses one above the tolerance.
proc trim::verify {untrimmed trimmed code {tolerance_pct 0.1}} {
    variable code_first
    variable code_last
    variable code_measured

    foreach value [list $untrimmed $trimmed] {
        if {![is_number $value] || $value <= 0} {
            error "anodic charges must be positive numbers: '$untrimmed' '$trimmed'"
        }
    }
    if {![string is integer -strict $code] || $code < $code_first || $code > $code_last} {
        error "trim code must be an integer from $code_first to $code_last: '$code'"
    }

    set expected [expr {[ratio $code] / [ratio $code_measured]}]
    set moved [expr {double($trimmed) / $untrimmed}]
    set deviation [expr {abs($moved / $expected - 1.0) * 100.0}]
    if {$deviation > $tolerance_pct} {
        error "anodic charge moved by [format %.5f $moved] at trim code $code,\
            [format %.3f $deviation] % off the map's [format %.5f $expected]\
            (at most $tolerance_pct %)"
    }
    return $deviation
}

proc trim::code_from_file {path} {
    set currents [read_currents $path]
    return [code [dict get $currents i_cathodic] [dict get $currents i_anodic]]
}

# Command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh trim/trim.tcl FILE"
        exit 1
    }
    if {[catch {trim::code_from_file [lindex $::argv 0]} result]} {
        puts stderr "trim: $result"
        exit 1
    }
    puts $result
    exit 0
}
