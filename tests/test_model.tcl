# ---------------------------------------------------------------------------
# test_model.tcl                 model benches, known answers and refusals
# ---------------------------------------------------------------------------

source [file join $root benches measure.tcl]
source [file join $root benches model.tcl]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc block_values {name} {
    return [measure::read_values [case $name] [model::measured_names [model::dnl_schedule]]]
}

# Code currents in units, bit 4 given as its own number of units
proc units {bit4} {
    set currents {}
    for {set code 0} {$code < 32} {incr code} {
        lappend currents [expr {($code & 15) + ($code >> 4) * $bit4}]
    }
    return $currents
}

proc rounded {values} {
    return [lmap value $values {format %.6g $value}]
}

# ---------------------------------------------------------------------------
# Schedule and decks
# ---------------------------------------------------------------------------

set two [list [model::window low 1e-6 {}] [model::window high 2e-6 {en 1 code 5 trim 3 offset -1}]]
test model.pwl.edge     {model::pwl $two en 1 1e-9}       {pwl(0 0 1e-06 0 1.001e-06 1)}
test model.pwl.bit_set  {model::pwl $two code2 1 1e-9}    {pwl(0 0 1e-06 0 1.001e-06 1)}
test model.pwl.bit_zero {model::pwl $two code1 1 1e-9}    {pwl(0 0)}
test model.pwl.trim     {model::pwl $two trim3 1 1e-9}    {pwl(0 1 1e-06 1 1.001e-06 0)}
test model.pwl.offset   {model::pwl $two offset 0.9 1e-7} {pwl(0 0.0 1e-06 0.0 1.1e-06 -0.9)}
test_error model.level.unknown {model::input_level [lindex $two 0] clock} "*unknown input clock*"

set measured [list [model::window idle 1e-6 {}] \
    [model::window settled 2e-6 {en 1} average 0.5e-6 integrate 1]]
test model.measures.window {model::measures $measured vout} [join {
    {meas tran i_settled avg i(vout) from=2.5e-06 to=3e-06}
    {meas tran q_settled integ i(vout) from=1e-06 to=3e-06}} \n]
test model.measures.names {model::measured_names $measured} {i_settled q_settled}

# Every block-run value is read after the window it belongs to has ended
test model.schedule.dnl_names {
    model::measured_names [model::dnl_schedule]
} {i_c1 i_c2 i_c4 i_c8 i_c16 i_a16 i_a31 i_a8 i_a4 i_a2 i_a1}
test model.schedule.dnl_end {format %.4g [model::schedule_end [model::dnl_schedule]]} 2.03e-05
test model.schedule.pulse_end {format %.5g [model::schedule_end [model::pulse_schedule {31 1}]]} 0.0004632

# ---------------------------------------------------------------------------
# Parameters from block runs
# ---------------------------------------------------------------------------
# Bits of 3, 6, 12, 24 and 48 uA; the anodic current is 1 % high at code 1,
# falling by 0.1 % a code step to 0.5 % high at code 31 (93 uA of bits).

test model.bits.known {
    rounded [lmap bit {0 1 2 3 4} {dict get [model::dnl_parameters [block_values model_block_log.txt]] ibit$bit}]
} {3e-06 6e-06 1.2e-05 2.4e-05 4.8e-05}
test model.ratios.known {
    rounded [lmap code {1 2 4 8 16 31} {dict get [model::dnl_parameters [block_values model_block_log.txt]] ratio$code}]
} {1.01 1.009 1.008 1.007 1.006 1.005}

test_error model.bits.missing  {model::dnl_parameters [block_values model_block_log_missing.txt]}  "*no value for i_a31*"
test_error model.bits.garbled  {model::dnl_parameters [block_values model_block_log_garbled.txt]}  "*i_c4 is not a number*"
test_error model.bits.reversed {model::dnl_parameters [block_values model_block_log_reversed.txt]} "*i_c1 = 3.000000e-06 must be negative*"
test_error model.bits.order {
    set values [block_values model_block_log.txt]
    dict set values i_c8 -11e-6
    model::dnl_parameters $values
} "*bit 3 current 1.1e-5 is not above bit 2's*"

# Trim ratios against trim code 8
proc trim_values {} {
    set values [dict create]
    for {set trim 0} {$trim < 16} {incr trim} {
        dict set values i_t$trim [expr {(0.94 + 0.0075 * $trim) * 98e-6}]
    }
    return $values
}
test      model.trim.code0  {format %.6g [dict get [model::trim_parameters [trim_values]] trim_ratio0]}  0.94
test      model.trim.code8  {format %.6g [dict get [model::trim_parameters [trim_values]] trim_ratio8]}  1
test      model.trim.code15 {format %.6g [dict get [model::trim_parameters [trim_values]] trim_ratio15]} 1.0525
test_error model.trim.missing {model::trim_parameters [dict remove [trim_values] i_t15]} "*no value for i_t15*"
test_error model.trim.sign    {model::trim_parameters [dict replace [trim_values] i_t3 -95e-6]} "*i_t3 = -95e-6 must be positive*"

# Output conductance: 0.18 uA over 1.8 V is 100 nS. Offsets exchanged give
# the opposite sign.
set compliance {i_chigh -100.09e-6 i_clow -99.91e-6 i_ahigh 99.95e-6 i_alow 100.05e-6}
test_near model.conductance.cathodic {dict get [model::conductance_parameters $compliance] gcath} 100e-9 1e-12
test_near model.conductance.anodic   {dict get [model::conductance_parameters $compliance] ganod} 55.5556e-9 1e-12
test_near model.conductance.swapped {
    dict get [model::conductance_parameters {i_chigh -99.91e-6 i_clow -100.09e-6 i_ahigh 99.95e-6 i_alow 100.05e-6}] gcath
} -100e-9 1e-12
test_error model.conductance.garbled {model::conductance_parameters [dict replace $compliance i_alow nan]} "*i_alow is not a number*"

# Edges: the cathodic phase starts 0.5 us late and ends 40 ns late, the
# anodic starts 0.55 us late and ends 7 ns late, all at 100 uA
set edges {
    i_con   -1e-4  q_con   -1.5e-10
    i_cmid  -1e-4  q_coff  -4e-12
    i_cross  1e-4  q_cross  1.41e-10
    q_sleep  7e-13
}
set agreement_windows [model::agreement_schedule]
test_near model.edges.cathodic_on  {dict get [model::edge_parameters $edges $agreement_windows] tau_cath_on}  0.5e-6  1e-15
test_near model.edges.cathodic_off {dict get [model::edge_parameters $edges $agreement_windows] tau_cath_off} 40e-9   1e-15
test_near model.edges.anodic_on    {dict get [model::edge_parameters $edges $agreement_windows] tau_anod_on}  0.55e-6 1e-15
test_near model.edges.anodic_off   {dict get [model::edge_parameters $edges $agreement_windows] tau_anod_off} 7e-9    1e-15
test_error model.edges.early       {model::edge_parameters [dict replace $edges q_con -2.5e-10] $agreement_windows} "*tau_cath_on = *no lag can give*"
test_error model.edges.sign        {model::edge_parameters [dict replace $edges q_sleep -7e-13] $agreement_windows} "*q_sleep = -7e-13 must be positive*"
test_error model.edges.missing     {model::edge_parameters [dict remove $edges q_cross] $agreement_windows} "*no value for q_cross*"

# ---------------------------------------------------------------------------
# DNL
# ---------------------------------------------------------------------------
# A bit 4 of 16.5 units: the end-point LSB is 31.5 / 31 units, the carry to
# code 16 is 1.5 units or 0.47619 LSB over one LSB, and every other step is
# 0.015873 LSB short. A bit 4 of 15 units makes codes 15 and 16 equal.

test_near model.dnl.ideal   {model::largest_magnitude [model::dnl [units 16]]} 0.0 1e-12
test_near model.dnl.carry   {lindex [model::dnl [units 16.5]] 15}               0.476190 1e-6
test_near model.dnl.step    {lindex [model::dnl [units 16.5]] 0}                -0.015873 1e-6
test_near model.dnl.missing_unit {lindex [model::dnl [units 15]] 15}            -1.0 1e-12
test_near model.dnl.scale   {lindex [model::dnl [lmap unit [units 16.5] {expr {$unit * 3.2e-6}}]] 15} 0.476190 1e-6
test_near model.dnl.offset  {lindex [model::dnl [lmap unit [units 16.5] {expr {$unit + 2}}]] 15}      0.476190 1e-6

test_near model.dnl_lsb.cathodic_worse {model::dnl_lsb [units 16.5] [units 16.2]} 0.476190 1e-6
test_near model.dnl_lsb.anodic_worse   {model::dnl_lsb [units 16.2] [units 16.5]} 0.476190 1e-6
test_near model.largest.negative {model::largest_magnitude {0.1 -0.3 0.2}} 0.3 1e-12
test_near model.largest.positive {model::largest_magnitude {-0.1 0.3 -0.2}} 0.3 1e-12

test_error model.dnl.short    {model::dnl [lrange [units 16] 0 30]}                      "*32 code currents needed, 31 given*"
test_error model.dnl.garbled  {model::dnl [lreplace [units 16] 7 7 seven]}               "*not a number: seven*"
test_error model.dnl.signed   {model::dnl [lreplace [units 16] 7 7 -7]}                  "*must be magnitudes*"
test_error model.dnl.flat     {model::dnl [lrepeat 32 1.0]}                              "*is not above code 0's*"
test_error model.largest.none {model::largest_magnitude {}}                              "no values"

# Model code currents: cathodic values leave the stage negative
proc code_values {cathodic anodic} {
    set values [dict create]
    for {set code 0} {$code < 32} {incr code} {
        dict set values ic$code [expr {-$cathodic * $code}]
        dict set values ia$code [expr {$anodic * $code}]
    }
    return $values
}
test model.codes.cathodic {format %.6g [lindex [model::code_currents [code_values 3e-6 3.1e-6] cathodic] 31]} 9.3e-05
test model.codes.anodic   {format %.6g [lindex [model::code_currents [code_values 3e-6 3.1e-6] anodic] 31]} 9.61e-05
test_error model.codes.sign    {model::code_currents [code_values -3e-6 3.1e-6] cathodic} "*ic1 = 3e-6 has the wrong sign*"
test_error model.codes.missing {model::code_currents [dict remove [code_values 3e-6 3.1e-6] ia20] anodic} "*no value for ia20*"

# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

test_near model.error.low     {model::error_pct 9.9e-9 10e-9}   1.0 1e-9
test_near model.error.high    {model::error_pct 10.1e-9 10e-9}  1.0 1e-9
test_near model.error.swapped {model::error_pct 10e-9 9.9e-9}   1.0101 1e-4
test_near model.error.cathodic {model::error_pct -9.8e-9 -10e-9} 2.0 1e-9
test_error model.error.sign    {model::error_pct 9.9e-9 -10e-9}  "*must have one sign*"
test_error model.error.garbled {model::error_pct 9.9e-9 {}}      "*must be numbers*"

test_near model.agreement.cathodic_worse {model::agreement_pct {-9.8e-9 9.95e-9} {-10e-9 10e-9}} 2.0 1e-9
test_near model.agreement.anodic_worse   {model::agreement_pct {-9.95e-9 9.8e-9} {-10e-9 10e-9}} 2.0 1e-9
test_error model.agreement.one_phase     {model::agreement_pct {-9.8e-9} {-10e-9 10e-9}}         "*a cathodic and an anodic charge*"

# Phase charges of a pulse: wake and cathodic windows, then anodic and rest
test model.pulse.charges {
    rounded [model::pulse_charges {q_wake31 1e-13 q_cathodic31 -9.7e-9 q_anodic31 9.6e-9 q_rest31 1e-11} 31]
} {-9.6999e-09 9.61e-09}
test_error model.pulse.missing {model::pulse_charges {q_wake31 1e-13 q_cathodic31 -9.7e-9 q_anodic31 9.6e-9} 31} "*no value for q_rest31*"
