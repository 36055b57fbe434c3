# ---------------------------------------------------------------------------
# test_record.tcl                record bench, known answers and refusals
# ---------------------------------------------------------------------------

source [file join $root benches measure.tcl]
source [file join $root benches model.tcl]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc rounded {values} {
    return [lmap value $values {format %.6g $value}]
}

# Designed trim map, 0.94 + 0.0075 code
proc designed_ratios {} {
    set parameters [dict create]
    for {set trim 0} {$trim < 16} {incr trim} {
        dict set parameters trim_ratio$trim [expr {0.94 + 0.0075 * $trim}]
    }
    return $parameters
}

# Fields of one element line of a deck
proc source_line {deck name} {
    foreach line [split $deck \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $name} {
            return $fields
        }
    }
    error "no line $name"
}

# Times at which a pulse source starts to rise and to fall
proc pulse_edges {deck name} {
    if {![regexp {pulse\(0 \{vccd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)} [join [source_line $deck $name]] \
            -> delay rise fall width period]} {
        error "$name is not a pulse source"
    }
    return [rounded [list $delay [expr {$delay + $rise + $width}] $period]]
}

# ---------------------------------------------------------------------------
# Pulses and decks
# ---------------------------------------------------------------------------
# A pulse is one wake cycle and two phases of 31 cycles, 201.6 us, with the
# gap added between the phases.

test      record.length.plain {format %.6g [model::pulse_length 31 0]}     0.0002016
test      record.length.gap   {format %.6g [model::pulse_length 31 20e-6]} 0.0002216
test      record.spans.known  {rounded [join [model::pulse_spans 3 1e-3 2e-3 5e-4]]} {0.001 0.0015 0.003 0.0035 0.005 0.0055}
test_error record.spans.none  {model::pulse_spans 0 1e-3 2e-3 5e-4} "*at least one pulse*"
test_error record.spans.long  {model::pulse_spans 2 1e-3 2e-3 2e-3} "*must lie between 0 and the period*"

test record.input.pulse {
    model::pulse_input en 3e-5 2e-4 3e-3
} "ven     en_drive     0 pulse(0 {vccd} 3e-05 1e-9 1e-9 0.000199999 0.003)\nren     en_drive     en     2k"
test record.input.low {lindex [split [model::pulse_input short 3e-5 0 3e-3] \n] 0} "vshort  short_drive  0 0"

# Every input's edges fall where the measurement expects the pulse: en and
# the shorting input change together, and the phases follow the order
set parameters [designed_ratios]
set spans  [model::pulse_spans 2 $model::wake_time $model::record_period [model::pulse_length 31 0]]
set start  [lindex $spans 0 0]
set end    [lindex $spans 0 1]
set next   [lindex $spans 1 0]
set middle [expr {$start + 3.2e-6 + 99.2e-6}]
set shorted [model::record_deck "record test" 3.3 1.8 $parameters 7 2 cathodic 0 1]
test record.deck.en        {pulse_edges $shorted ven}    [rounded [list $start $end $model::record_period]]
test record.deck.short     {lrange [pulse_edges $shorted vshort] 0 1} [rounded [list $end $next]]
test record.deck.cathodic  {lrange [pulse_edges $shorted vcath] 0 1}  [rounded [list [expr {$start + 3.2e-6}] $middle]]
test record.deck.anodic    {lrange [pulse_edges $shorted vanod] 0 1}  [rounded [list $middle $end]]
test record.deck.trim      {lrange [source_line $shorted rtrim0] 1 2} {trim0 trim_drive}
test record.deck.trim_zero {lrange [source_line $shorted rtrim3] 1 2} {trim3 0}
test record.deck.end       {lindex [source_line $shorted .tran] 2} [format %.9g [expr {$model::wake_time + 2 * $model::record_period}]]

set open [model::record_deck "record test" 3.3 1.8 $parameters 7 2 anodic 20e-6 0]
test record.deck.open        {lindex [source_line $open vshort] 3} 0
test record.deck.anodic_first {lrange [pulse_edges $open vanod] 0 1} [rounded [list [expr {$start + 3.2e-6}] $middle]]
test record.deck.gap         {lindex [pulse_edges $open vcath] 0}     [format %.6g [expr {$middle + 20e-6}]]
test_error record.deck.order {model::record_deck "record test" 3.3 1.8 $parameters 7 2 both 0 0}  "*cathodic or anodic first, not both*"
test_error record.deck.trim_range {model::record_deck "record test" 3.3 1.8 $parameters 16 2 cathodic 0 0} "*trim code 16 lies outside*"

# ---------------------------------------------------------------------------
# Phase charges and trim
# ---------------------------------------------------------------------------
# The electrode falls 0.388 V in the cathodic phase and ends 2.9 mV low:
# 9.7 nC out, 9.6275 nC back on 25 nF

test record.charges.cathodic_first {
    rounded [model::record_charges {v_first -0.388 v_second -0.0029} cathodic]
} {-9.7e-09 9.6275e-09}
test record.charges.anodic_first {
    rounded [model::record_charges {v_first 0.388 v_second 0.0029} anodic]
} {-9.6275e-09 9.7e-09}
test_error record.charges.missing {model::record_charges {v_first -0.388} cathodic} "*no value for v_second*"
test_error record.charges.garbled {model::record_charges {v_first -0.388 v_second -0.0O29} cathodic} "*v_second is not a number*"
test_error record.charges.order   {model::record_charges {v_first -0.388 v_second -0.0029} both} "*cathodic or anodic first*"

# With the anodic charge at trim code 8 equal to the cathodic over the
# ratio of code 10, code 10 balances and code 9 leaves 1.0075 / 1.015 - 1.
# Code 6 balances when the anodic side is that much stronger.
test record.trim.above {
    lrange [model::record_trim -9.7e-9 [expr {9.7e-9 / 1.015}] $parameters] 0 1
} {10 9}
test_near record.trim.net {
    lindex [model::record_trim -9.7e-9 [expr {9.7e-9 / 1.015}] $parameters] 2
} -0.738916 1e-6
test record.trim.below {
    lrange [model::record_trim -9.7e-9 [expr {9.7e-9 / 0.985}] $parameters] 0 1
} {6 5}
test record.trim.lowest {
    lrange [model::record_trim -9.7e-9 [expr {9.7e-9 / 0.94}] $parameters] 0 1
} {0 1}
test_near record.trim.lowest_net {
    lindex [model::record_trim -9.7e-9 [expr {9.7e-9 / 0.94}] $parameters] 2
} 0.797872 1e-6
test_error record.trim.sign    {model::record_trim 9.7e-9 9.7e-9 $parameters} "*must be negative*"
test_error record.trim.missing {model::record_trim -9.7e-9 9.7e-9 [dict remove $parameters trim_ratio12]} "*no value for trim_ratio12*"

# ---------------------------------------------------------------------------
# Waves
# ---------------------------------------------------------------------------
# Pulses from 1 to 2 s and from 5 to 6 s. Inside them the wave swings to
# 0.4 V and -0.39 V, which must not count. Between them it holds -4 mV
# after the first pulse and 3 mV after the second.

set pulses {{1.0 2.0} {5.0 6.0}}
proc wave {name} {
    return [model::read_wave [case $name]]
}

test record.wave.known {
    lassign [wave record_wave.txt] times volts
    list [llength $times] [lindex $times 4] [lindex $volts 4]
} {11 2.0000000000e+00 -4.0000000000e-03}
test_error record.wave.absent    {wave record_wave_absent.txt}    "*no such readable file*"
test_error record.wave.garbled   {wave record_wave_garbled.txt}   "*:7: not a number*"
test_error record.wave.backwards {wave record_wave_backwards.txt} "*:8: time falls*"
test_error record.wave.short_row {wave record_wave_short_row.txt} "*:11: expected two numbers*"
test_error record.wave.header    {wave record_wave_header.txt}    "*is not time and one voltage*"

test record.held.known {
    lassign [wave record_wave.txt] times volts
    rounded [join [model::held_between $times $volts $pulses]]
} {0.004 -0.004 0.003}
test record.held.later_larger {
    lassign [wave record_wave.txt] times volts
    set volts [lreplace $volts 4 4 -0.003]
    set volts [lreplace $volts 8 8 0.005]
    format %.6g [lindex [model::held_between $times $volts $pulses] 0]
} 0.005
test record.held.before {
    lassign [wave record_wave.txt] times volts
    format %.6g [lindex [model::held_between $times [lreplace $volts 1 1 -0.02] $pulses] 0]
} 0.02

# The first pulse's end between samples: 0.4 V at 1.5 s to -4 mV at 2.5 s
test record.held.interpolated {
    lassign [wave record_wave.txt] times volts
    format %.6g [lindex [model::held_between [lreplace $times 4 4 2.5] $volts $pulses] 1 0]
} 0.198
test_error record.held.truncated {
    lassign [wave record_wave_truncated.txt] times volts
    model::held_between $times $volts $pulses
} "*the wave ends at 3.0000000000e+00, before the last pulse ends at 6.0*"
test_error record.held.unequal {model::held_between {0 1 2} {0 1} $pulses} "*3 times and 2 voltages*"
test_error record.held.no_pulses {
    lassign [wave record_wave.txt] times volts
    model::held_between $times $volts {}
} "no pulses"

test record.final.known {
    lassign [wave record_wave.txt] times volts
    model::final_value $times $volts 7.0
} 5.0000000000e-04
test_error record.final.early {
    lassign [wave record_wave_truncated.txt] times volts
    model::final_value $times $volts 7.0
} "*the wave ends at 3.0000000000e+00, not at 7.0*"
test_error record.final.empty {model::final_value {} {} 7.0} "*0 times and 0 voltages*"
