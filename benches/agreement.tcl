# ---------------------------------------------------------------------------
# agreement.tcl                  channel model against transistors, pulses
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches model.tcl]

set bench   agreement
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
set transistors [model::transistors $header $netlist $stage]

# ---------------------------------------------------------------------------
# Block run on transistors
# ---------------------------------------------------------------------------

set windows [model::agreement_schedule]
set deck [model::write_deck [file join $folder block.sp] \
    [model::block_deck "agreement bench: block run, output held" $transistors $windows] \
    "run\n[model::measures $windows vout]"]
set values [model::read_log $bench [model::simulate $bench $deck] [model::measured_names $windows]]
if {[catch {
    set parameters [dict merge \
        [model::dnl_parameters $values] \
        [model::trim_parameters $values] \
        [model::conductance_parameters $values] \
        [model::edge_parameters $values $windows]]
    set bit_sum 0.0
    foreach bit {0 1 2 3 4} {
        set bit_sum [expr {$bit_sum + [dict get $parameters ibit$bit]}]
    }
    set superposition [model::error_pct $bit_sum [model::cathodic $values i_cmid]]
} message]} {
    model::fail $bench $message
}

set channel [open [file join $folder parameters.txt] w]
dict for {name value} $parameters {
    puts $channel [format "%-13s %.10g" $name $value]
}
close $channel

# ---------------------------------------------------------------------------
# Pulses into the electrode, transistors and model
# ---------------------------------------------------------------------------
# Code 31 is the figure. Codes 16 and 15 lie either side of the largest
# carry, where the mirror ratio is interpolated in current, and code 1 is
# the far end of that interpolation.

set codes {31 16 15 1}
set windows [model::pulse_schedule $codes]
set names [model::measured_names $windows]

set deck [model::write_deck [file join $folder pulses.sp] \
    [model::pulse_deck "agreement bench: pulses on transistors" $transistors $windows] \
    "run\n[model::measures $windows vout]"]
set measured [model::read_log $bench [model::simulate $bench $deck] $names]

set osdi [model::compile $bench $source $folder]
set deck [model::write_deck [file join $folder model_pulses.sp] \
    [model::pulse_deck "agreement bench: pulses on the model" \
        [model::behavioural $vdd $vccd $parameters] $windows] \
    "pre_osdi $osdi\nrun\n[model::measures $windows vout]"]
set modelled [model::read_log $bench [model::simulate $bench $deck] $names]

if {[catch {
    set figures [dict create]
    foreach code $codes {
        lassign [model::pulse_charges $measured $code] cathodic anodic
        lassign [model::pulse_charges $modelled $code] model_cathodic model_anodic
        dict set figures cathodic$code [model::error_pct $model_cathodic $cathodic]
        dict set figures anodic$code [model::error_pct $model_anodic $anodic]
        if {$code in {1 31}} {
            dict set figures model_net$code \
                [measure::imbalance_pct [expr {abs($model_cathodic)}] [expr {abs($model_anodic)}]]
        }
        if {$code == 31} {
            set charge_nc [expr {-$cathodic * 1e9}]
            set model_charge_nc [expr {-$model_cathodic * 1e9}]
            set error [model::agreement_pct [list $model_cathodic $model_anodic] [list $cathodic $anodic]]
        }
    }
} message]} {
    model::fail $bench $message
}

puts "phase_charge_nc = [format %.6g $charge_nc]"
puts "model_charge_nc = [format %.6g $model_charge_nc]"
puts "model_net31_pct = [format %.6g [dict get $figures model_net31]]"
puts "model_net1_pct = [format %.6g [dict get $figures model_net1]]"
puts "superposition_pct = [format %.6g $superposition]"
foreach code $codes {
    puts "cathodic${code}_pct = [format %.6g [dict get $figures cathodic$code]]"
    puts "anodic${code}_pct = [format %.6g [dict get $figures anodic$code]]"
}
puts "error_pct = [format %.6g $error]"
