# ---------------------------------------------------------------------------
# test_trim.tcl                  trim procedure, known answers and refusals
# ---------------------------------------------------------------------------

source [file join $root trim trim.tcl]

proc case {name} {
    global cases
    return [file join $cases $name]
}

# Exit status, stdout and stderr of the command
proc command {args} {
    global root
    lassign [chan pipe] reader writer
    set status [catch {
        exec [info nameofexecutable] [file join $root trim trim.tcl] {*}$args 2>@ $writer
    } output options]
    close $writer
    set errors [string trim [read $reader]]
    close $reader
    set code 0
    if {$status} {
        set code -1
        lassign [dict get $options -errorcode] kind process exit
        if {$kind eq "CHILDSTATUS"} {
            set code $exit
            regsub {\n?child process exited abnormally$} $output {} output
        }
    }
    return [list $code $output $errors]
}

# Map
test_near trim.ratio.code0  {trim::ratio 0}  0.94   1e-12
test_near trim.ratio.code8  {trim::ratio 8}  1.00   1e-12
test_near trim.ratio.code15 {trim::ratio 15} 1.0525 1e-12

# Known answers
# (100/97 - 0.94) / 0.0075 = 12.12 and (100/103 - 0.94) / 0.0075 = 4.12,
# on either side of code 8. A swapped pair gives 4 for 12, and a step of
# twice the size gives 6.
test trim.cathodic_larger {trim::code_from_file [case trim_cathodic_larger.txt]} 12
test trim.anodic_larger   {trim::code_from_file [case trim_anodic_larger.txt]}   4
test trim.balanced        {trim::code_from_file [case trim_balanced.txt]}        8
test trim.proc.swapped    {trim::code 97e-6 100e-6}                              4
test trim.ngspice_format  {trim::code_from_file [case trim_ngspice.txt]}         7

# Ends of the range
test       trim.edge_high   {trim::code_from_file [case trim_edge_high.txt]}   15
test       trim.edge_low    {trim::code_from_file [case trim_edge_low.txt]}    0
test_error trim.beyond_high {trim::code_from_file [case trim_beyond_high.txt]} "*outside the trim range*"
test_error trim.beyond_low  {trim::code_from_file [case trim_beyond_low.txt]}  "*outside the trim range*"

# Refused inputs
test_error trim.no_file         {trim::code_from_file [case trim_absent.txt]}          "*no such readable file*"
test_error trim.empty           {trim::code_from_file [case trim_empty.txt]}           "*no value for i_cathodic*"
test_error trim.missing_anodic  {trim::code_from_file [case trim_missing_anodic.txt]}  "*no value for i_anodic*"
test_error trim.repeated        {trim::code_from_file [case trim_repeated.txt]}        "*:3: i_anodic given twice*"
test_error trim.unknown_name    {trim::code_from_file [case trim_unknown_name.txt]}    "*:3: unknown name i_dac*"
test_error trim.garbled_line    {trim::code_from_file [case trim_garbled_line.txt]}    "*:2: not a 'name = value' line*"
test_error trim.garbled_window  {trim::code_from_file [case trim_garbled_window.txt]}  "*:2: not a 'name = value' line*"
test_error trim.spice_suffix    {trim::code_from_file [case trim_spice_suffix.txt]}    "*:2: i_anodic is not a number*"
test_error trim.nan             {trim::code_from_file [case trim_nan.txt]}             "*:2: i_anodic is not a number*"
test_error trim.failed_measure  {trim::code_from_file [case trim_failed_measure.txt]}  "*:2: i_anodic is not a number*"
test_error trim.negative        {trim::code_from_file [case trim_negative.txt]}        "*:2: i_anodic must be a positive*"
test_error trim.zero            {trim::code_from_file [case trim_zero.txt]}            "*:1: i_cathodic must be a positive*"
test_error trim.proc.zero       {trim::code 100e-6 0}                                  "*positive numbers*"

# Trimmed charge
# Code 12 moves the anodic charge by 1.03 and code 4 by 0.97 against code 8.
# 0.15 % off, the wrong way or with the pair swapped is refused.
test_near  trim.verify.code12    {trim::verify 9.7e-9 9.991e-9 12}             0.0   1e-9
test_near  trim.verify.code4     {trim::verify 9.7e-9 9.409e-9 4}              0.0   1e-9
test_near  trim.verify.code8     {trim::verify 9.7e-9 9.7e-9 8}                0.0   1e-12
test_near  trim.verify.within    {trim::verify 9.7e-9 [expr {9.991e-9 * 1.0009}] 12} 0.09 1e-6
test_error trim.verify.off       {trim::verify 9.7e-9 [expr {9.991e-9 * 1.0015}] 12} "*0.150 % off the map's 1.03000*"
test_error trim.verify.below     {trim::verify 9.7e-9 [expr {9.991e-9 * 0.9985}] 12} "*0.150 % off the map's*"
test_error trim.verify.unmoved   {trim::verify 9.7e-9 9.7e-9 12}               "*moved by 1.00000 at trim code 12*"
test_error trim.verify.swapped   {trim::verify 9.991e-9 9.7e-9 12}             "*off the map's 1.03000*"
test_error trim.verify.missing   {trim::verify 9.7e-9 {} 12}                   "*must be positive numbers*"
test_error trim.verify.garbled   {trim::verify 9.7e-9 9.9x-9 12}               "*must be positive numbers*"
test_error trim.verify.zero      {trim::verify 0 9.991e-9 12}                  "*must be positive numbers*"
test_error trim.verify.no_code   {trim::verify 9.7e-9 9.991e-9 {}}             "*integer from 0 to 15*"
test_error trim.verify.range     {trim::verify 9.7e-9 9.991e-9 16}             "*integer from 0 to 15*"

# Command line
test trim.command.code {command [case trim_cathodic_larger.txt]} {0 12 {}}
test trim.command.refusal {
    lassign [command [case trim_garbled_line.txt]] code output errors
    list $code $output [string match "trim: *not a 'name = value' line*" $errors]
} {1 {} 1}
test trim.command.no_argument {
    lassign [command] code output errors
    list $code $output
} {1 {}}
