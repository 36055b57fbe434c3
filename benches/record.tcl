# ---------------------------------------------------------------------------
# record.tcl                     1000 pulses on the model, shorted and open
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches model.tcl]

set bench   record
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

set windows [model::agreement_schedule]
set deck [model::write_deck [file join $folder block.sp] \
    [model::block_deck "record bench: block run, output held" \
        [model::transistors $header $netlist $stage] $windows] \
    "run\n[model::measures $windows vout]"]
set values [model::read_log $bench [model::simulate $bench $deck] [model::measured_names $windows]]
if {[catch {
    set parameters [dict merge \
        [model::dnl_parameters $values] \
        [model::trim_parameters $values] \
        [model::conductance_parameters $values] \
        [model::edge_parameters $values $windows]]
} message]} {
    model::fail $bench $message
}

set channel [open [file join $folder parameters.txt] w]
dict for {name value} $parameters {
    puts $channel [format "%-13s %.10g" $name $value]
}
close $channel

# ---------------------------------------------------------------------------
# Trim one code off the best
# ---------------------------------------------------------------------------

set osdi [model::compile $bench $source $folder]
set deck [model::write_deck [file join $folder pulse.sp] \
    [model::record_deck "record bench: one pulse at trim code 8" $vdd $vccd $parameters \
        $model::middle_trim 1 cathodic 0 0] \
    "pre_osdi $osdi\nrun\n[model::record_measures 0]"]
set values [model::read_log $bench [model::simulate $bench $deck] {v_first v_second}]
if {[catch {
    lassign [model::record_charges $values cathodic] cathodic anodic
    lassign [model::record_trim $cathodic $anodic $parameters] best trim net_pct
} message]} {
    model::fail $bench $message
}

# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

set pulses $model::record_pulses
set end    [expr {$model::wake_time + $pulses * $model::record_period}]
set spans  [model::pulse_spans $pulses $model::wake_time $model::record_period \
    [model::pulse_length $model::record_cycles 0]]

foreach {run short} {shorted 1 open 0} {
    set wave [file join $folder record_$run.txt]
    file delete $wave
    set deck [model::write_deck [file join $folder record_$run.sp] \
        [model::record_deck "record bench: $pulses pulses at trim code $trim, $run" \
            $vdd $vccd $parameters $trim $pulses cathodic 0 $short] \
        "pre_osdi $osdi\nrun\nlet held = v(plate) - v(vret)\nset wr_singlescale\nset wr_vecnames\nwrdata $wave held"]
    model::simulate $bench $deck
    if {[catch {
        lassign [model::read_wave $wave] times volts
        set held($run) [model::held_between $times $volts $spans]
        set final($run) [model::final_value $times $volts $end]
    } message]} {
        model::fail $bench $message
    }
}

# Electrode voltage after each pulse for the datasheet
set channel [open [file join $folder record.txt] w]
puts $channel [format "%-6s  %-14s  %-14s  %-14s" pulse end_s shorted_mv open_mv]
set pulse 0
foreach span $spans shorted [lindex $held(shorted) 1] open [lindex $held(open) 1] {
    incr pulse
    puts $channel [format "%-6d  %-14.9g  %-14.8g  %-14.8g" $pulse [lindex $span 1] \
        [expr {$shorted * 1e3}] [expr {$open * 1e3}]]
}
close $channel

puts "best_trim = $best"
puts "trim_code = $trim"
puts "net_pct = [format %.6g $net_pct]"
puts "shorted_mv = [format %.6g [expr {[lindex $held(shorted) 0] * 1e3}]]"
puts "open_mv = [format %.6g [expr {[lindex $held(open) 0] * 1e3}]]"
puts "drift_mv = [format %.6g [expr {$final(open) * 1e3}]]"
