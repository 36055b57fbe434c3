# ---------------------------------------------------------------------------
# dnl.tcl                        DNL of both phases from the channel model
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches model.tcl]

set bench   dnl
set header  [file normalize [model::environment $bench SIGNOFF_HEADER]]
set netlist [file normalize [model::environment $bench SIGNOFF_NETLIST]]
set folder  [file normalize [model::environment $bench SIGNOFF_DIR]]
set vdd     [model::environment $bench SIGNOFF_VDD]
set vccd    [model::environment $bench SIGNOFF_VCCD]
set stage   [file join $root circuits opastim_stage.sp]
set source  [file join $root model opastim_channel.va]
foreach path [list $header $netlist $stage $source] {
    if {![file readable $path]} {
        model::fail $bench "$path: no such readable file"
    }
}
file mkdir $folder

# ---------------------------------------------------------------------------
# Block run on transistors
# ---------------------------------------------------------------------------
# Only settled window averages are read, so the run loosens the truncation
# error tolerance and lets unchanged devices be bypassed. Against default
# settings this takes a third of the Newton iterations and moves the DNL
# of a mismatch draw by 0.002 LSB (typical, sample 2).

set windows [model::dnl_schedule]
set text [model::block_deck "dnl bench: bit currents and mirror ratio, output held" \
    [model::transistors $header $netlist $stage] $windows]
set text [string map {".tran " ".options trtol=40 bypass=1\n.tran "} $text]
set deck [model::write_deck [file join $folder block.sp] $text \
    "run\n[model::measures $windows vout]"]
set values [model::read_log $bench [model::simulate $bench $deck] [model::measured_names $windows]]
if {[catch {model::dnl_parameters $values} parameters]} {
    model::fail $bench $parameters
}

# ---------------------------------------------------------------------------
# Model over every code
# ---------------------------------------------------------------------------

set osdi [model::compile $bench $source $folder]
set deck [model::write_deck [file join $folder codes.sp] \
    [model::code_deck "dnl bench: model over all codes, output held" $vdd $vccd $parameters] \
    [model::code_control $osdi $vccd]]
set names {}
for {set code 0} {$code < 32} {incr code} {
    lappend names ic$code ia$code
}
set values [model::read_log $bench [model::simulate $bench $deck] $names]

if {[catch {
    set cathodic [model::code_currents $values cathodic]
    set anodic   [model::code_currents $values anodic]
    set cathodic_lsb [model::largest_magnitude [model::dnl $cathodic]]
    set anodic_lsb   [model::largest_magnitude [model::dnl $anodic]]
    set dnl_lsb      [model::dnl_lsb $cathodic $anodic]
} message]} {
    model::fail $bench $message
}

# Code currents for the datasheet
set channel [open [file join $folder model_codes.txt] w]
puts $channel [format "%-4s  %-14s  %-14s" code cathodic_ua anodic_ua]
for {set code 0} {$code < 32} {incr code} {
    puts $channel [format "%-4d  %-14.8g  %-14.8g" $code \
        [expr {[lindex $cathodic $code] * 1e6}] [expr {[lindex $anodic $code] * 1e6}]]
}
close $channel

puts "lsb_ua = [format %.6g [expr {[lindex $cathodic 31] / 31.0 * 1e6}]]"
puts "cathodic_lsb = [format %.6g $cathodic_lsb]"
puts "anodic_lsb = [format %.6g $anodic_lsb]"
puts "dnl_lsb = [format %.6g $dnl_lsb]"
