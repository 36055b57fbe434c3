# ---------------------------------------------------------------------------
# test_icarus.tcl                sequencer bench options and summary lines
# ---------------------------------------------------------------------------

source [file join $root benches icarus.tcl]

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

# Logic bench failures
test       icarus.failures.passed     {icarus::failures [case_text logic_passed.txt]}      0
test       icarus.failures.failed     {icarus::failures [case_text logic_failed.txt]}      3
test       icarus.failures.many       {icarus::failures [case_text logic_failed_many.txt]} 250
test_error icarus.failures.missing    {icarus::failures [case_text logic_missing.txt]}     "*no logic summary line*"
test_error icarus.failures.garbled    {icarus::failures [case_text logic_garbled.txt]}     "*garbled logic summary line*"
test_error icarus.failures.truncated  {icarus::failures [case_text logic_truncated.txt]}   "*garbled logic summary line*"
test_error icarus.failures.twice      {icarus::failures [case_text logic_twice.txt]}       "*more than one logic summary line*"
test_error icarus.failures.unlisted   {icarus::failures [case_text logic_unlisted.txt]}    "*counts 0 failures but lists 1*"
test_error icarus.failures.no_checks  {icarus::failures [case_text logic_no_checks.txt]}   "*made no checks*"
test_error icarus.failures.empty      {icarus::failures ""}                                "*no logic summary line*"
test_error icarus.failures.other      {icarus::failures [case_text reset_passed.txt]}      "*no logic summary line*"
test_error icarus.failures.overcount {
    icarus::failures "FAIL a\nFAIL b\nlogic summary: checks = 1 failures = 2"
} "*counts 2 failures in 1 checks*"
test_error icarus.failures.overlisted {
    icarus::failures "FAIL a\nFAIL b\nFAIL c\nlogic summary: checks = 10 failures = 2"
} "*lists 3 failures but counts 2*"

# Reset test unknowns
test       icarus.unknowns.passed      {icarus::unknowns [case_text reset_passed.txt]}      0
test       icarus.unknowns.unknown     {icarus::unknowns [case_text reset_unknown.txt]}     5
test_error icarus.unknowns.known_start {icarus::unknowns [case_text reset_known_start.txt]} "*only 8 of 9 output bits were unknown before reset*"
test_error icarus.unknowns.missing     {icarus::unknowns [case_text reset_missing.txt]}     "*no reset summary line*"
test_error icarus.unknowns.garbled     {icarus::unknowns [case_text reset_garbled.txt]}     "*garbled reset summary line*"
test_error icarus.unknowns.no_name     {icarus::unknowns [case_text reset_no_name.txt]}     "*no power_up in the reset summary line*"
test_error icarus.unknowns.other       {icarus::unknowns [case_text logic_passed.txt]}      "*no reset summary line*"
test_error icarus.unknowns.unlisted {
    icarus::unknowns "reset summary: outputs = 9 power_up = 9 unknowns = 2 samples = 33"
} "*counts 2 unknown bits but lists 0*"
test_error icarus.unknowns.no_samples {
    icarus::unknowns "reset summary: outputs = 9 power_up = 9 unknowns = 0 samples = 0"
} "*sampled nothing*"

# Summary line
test icarus.summary.values {
    icarus::summary "x\n  logic summary: checks = 12 failures = 3 cycles = 7\n" logic {checks failures}
} {checks 12 failures 3 cycles 7}
test_error icarus.summary.repeated_name {
    icarus::summary "logic summary: checks = 12 checks = 13" logic {checks}
} "*checks is given twice*"
test_error icarus.summary.negative {
    icarus::summary "logic summary: checks = 12 failures = -3" logic {checks failures}
} "*garbled*"
test_error icarus.summary.trailing {
    icarus::summary "logic summary: checks = 12 failures = 3 done" logic {checks failures}
} "*garbled*"

# Options
test icarus.options.rtl {
    set setup [icarus::options {} $::root]
    list [dict get $setup sources] [dict get $setup defines]
} [list [list [file normalize [file join $root rtl opastim_seq.sv]]] {}]
test icarus.options.netlist {
    set setup [icarus::options [list --netlist [case logic_passed.txt] \
        --cells [case reset_passed.txt] [case reset_unknown.txt] --out /tmp/x] $::root]
    list [lmap source [dict get $setup sources] {file tail $source}] \
        [dict get $setup defines] [dict get $setup folder]
} {{logic_passed.txt reset_passed.txt reset_unknown.txt} {FUNCTIONAL UNIT_DELAY=#1} /tmp/x}
test icarus.options.kit_cells {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nokit
    catch {icarus::options [list --netlist [case logic_passed.txt]] $::root} message
    set ::env(PDK_ROOT) $saved
    set message
} "/nokit/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v: no such readable file"
test_error icarus.options.unknown    {icarus::options {--corner typical} $::root}           "*unknown option '--corner'*"
test_error icarus.options.cells_only {icarus::options [list --cells [case logic_passed.txt]] $::root} "*--cells needs --netlist*"
test_error icarus.options.no_netlist {icarus::options {--netlist} $::root}                   "*--netlist needs a file*"
test_error icarus.options.no_cells   {icarus::options [list --netlist [case logic_passed.txt] --cells] $::root} "*--cells needs at least one file*"
test_error icarus.options.absent     {icarus::options [list --netlist [case absent.v]] $::root} "*absent.v: no such readable file*"

# Tools
test_error icarus.simulate.no_tool {
    set saved $::env(PATH)
    set ::env(PATH) /nokit
    array unset ::auto_execs
    set failed [catch {icarus::simulate {} bench.sv top name} message]
    set ::env(PATH) $saved
    array unset ::auto_execs
    if {$failed} {
        error $message
    }
} "*iverilog is not installed*"
