# ---------------------------------------------------------------------------
# test_measure.tcl               bench measurements, known answers and refusals
# ---------------------------------------------------------------------------

source [file join $root benches measure.tcl]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc case_text {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

set phases {i_cathodic i_anodic}

# Reading ngspice output
test measure.values.known {
    dict get [measure::read_values [case measure_log.txt] $::phases] i_cathodic
} -9.812345678e-05
test measure.values.window {
    dict get [measure::read_values [case measure_log.txt] $::phases] i_anodic
} 9.900000000e-05
test measure.values.plain {
    dict get [measure::read_values [case measure_log.txt] {q_anodic}] q_anodic
} 9.690000000e-09
test measure.values.text {
    measure::values "x = 1.5e-3\ny=2" {x y}
} {x 1.5e-3 y 2}

test_error measure.values.no_file {measure::read_values [case measure_absent.txt] $::phases} "*no such readable file*"
test_error measure.values.failed  {measure::read_values [case measure_log_failed.txt] $::phases}  "*i_cathodic is not a number*"
test_error measure.values.missing {measure::read_values [case measure_log_missing.txt] $::phases} "*no value for i_cathodic*"
test_error measure.values.twice   {measure::read_values [case measure_log_twice.txt] $::phases}   "*i_cathodic is printed more than once*"
test_error measure.values.garbled {measure::read_values [case measure_log_garbled.txt] $::phases} "*i_cathodic is not a number*"
test_error measure.values.tail    {measure::values "x = 1.5e-3 volts" {x}}                        "*x is not a number*"

# Phase signs
test       measure.magnitudes.known   {lmap value [measure::magnitudes -1.0e-4 0.97e-4] {format %.3e $value}} {1.000e-04 9.700e-05}
test_error measure.magnitudes.swapped {measure::magnitudes 0.97e-4 -1.0e-4} "*must be negative*"
test_error measure.magnitudes.same    {measure::magnitudes -1.0e-4 -0.97e-4} "*must be negative*"
test_error measure.magnitudes.zero    {measure::magnitudes 0 0.97e-4}        "*must be negative*"
test_error measure.magnitudes.garbled {measure::magnitudes -1.0e-4 abc}      "*must be numbers*"

# Charge imbalance
# The cathodic charge is the reference, so 9.9 nC against 10 nC is 1.0101 %
# and 10 nC against 9.9 nC is 1 %. Anodic 1 % below and 1 % above give the
# same magnitude.
test_near  measure.imbalance.anodic_lower  {measure::imbalance_pct 10e-9 9.9e-9}  1.0    1e-9
test_near  measure.imbalance.anodic_higher {measure::imbalance_pct 10e-9 10.1e-9} 1.0    1e-9
test_near  measure.imbalance.swapped       {measure::imbalance_pct 9.9e-9 10e-9}  1.0101 1e-4
test_near  measure.imbalance.balanced      {measure::imbalance_pct 10e-9 10e-9}   0.0    1e-12
test_error measure.imbalance.signed        {measure::imbalance_pct -10e-9 9.9e-9} "*positive magnitudes*"
test_error measure.imbalance.zero          {measure::imbalance_pct 0 9.9e-9}      "*positive magnitudes*"
test_error measure.imbalance.garbled       {measure::imbalance_pct 10e-9 {}}      "*must be numbers*"

# ngspice log
test measure.log.clean {measure::log_errors [case_text measure_log.txt]} {}
test measure.log.failed_measure {
    measure::log_errors [case_text measure_log_failed.txt]
} {{meas tran i_cathodic avg i(vprobe) from=1.224e-04 to=1.324e-04 failed!}}
test measure.log.errors {
    measure::log_errors "Note: fine\nError: unknown subckt: x1 opastim_bias\nx = 1\nTimestep too small; time = 1e-6\nerror = 3"
} {{Error: unknown subckt: x1 opastim_bias} {Timestep too small; time = 1e-6}}
test measure.log.cosim {
    llength [measure::log_errors "Instance: acos   Message: d_cosim failed to load simulation binary x.so."]
} 1
