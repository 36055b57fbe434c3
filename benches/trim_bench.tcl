# ---------------------------------------------------------------------------
# trim_bench.tcl                 production trim and trimmed charge balance
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root trim trim.tcl]

proc fail {message} {
    puts stderr "trim_bench: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

set header  [file normalize [environment SIGNOFF_HEADER]]
set netlist [file normalize [environment SIGNOFF_NETLIST]]
set folder  [file normalize [environment SIGNOFF_DIR]]
set stage   [file join $root circuits opastim_stage.sp]
foreach path [list $header $netlist $stage] {
    if {![file readable $path]} {
        fail "$path: no such readable file"
    }
}
file mkdir $folder

# ---------------------------------------------------------------------------
# Pulse timing
# ---------------------------------------------------------------------------
# One 3.2 us wake cycle, then 31 cycles of each phase. Wake waits 30 us
# for the bias, which must settle within 20 us of the supply ramp.

set cycle          3.2e-6
set cycles         31
set wake_time      30e-6
set cathodic_time  [expr {$wake_time + $cycle}]
set anodic_time    [expr {$cathodic_time + $cycles * $cycle}]
set end_time       [expr {$anodic_time + $cycles * $cycle}]
set stop_time      [expr {$end_time + 15e-6}]
set average_window 10e-6
set time_step      20e-9
set maximum_step   200e-9

set held_ohm     1
set released_ohm 1e12
set middle_code  8

proc seconds {value} {
    return [format %.9g $value]
}

proc trim_bits {code} {
    set bits {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend bits trim$bit=[expr {($code >> $bit) & 1}]
    }
    return [join $bits]
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
# Output current is probed as it leaves the stage, so it is negative in the
# cathodic phase. The tester resistor holds the output at vret for the
# measurement and is released for the pulses, so every analysis uses one
# netlist and one mismatch draw.

proc netlist_text {title} {
    global header netlist stage held_ohm middle_code
    global wake_time cathodic_time anodic_time end_time

    set trim [trim_bits $middle_code]
    set sequence {}
    foreach {source rise fall} [list \
            ven   $wake_time     $end_time \
            vcath $cathodic_time $anodic_time \
            vanod $anodic_time   $end_time] {
        set edges [list [seconds $rise] [seconds [expr {$rise + 1e-9}]] \
                        [seconds $fall] [seconds [expr {$fall + 1e-9}]]]
        lappend sequence [format "%-5s %-11s 0 pwl(0 0 %s 0 %s {vccd} %s {vccd} %s 0)" \
            $source [string range $source 1 end]_source {*}$edges]
    }
    set sequence [join $sequence \n]

    return [subst -nocommands {$title
.include "$header"
.include "$netlist"
.include "$stage"

.param rtester=$held_ohm
.param $trim
.param upper_bits=1

* Supplies
vvdd  vdd  0 pwl(0 0 1u {vdd})
vvccd vccd 0 pwl(0 0 1u {vccd})
evret vret 0 vdd 0 0.5

* Bias and stage
xbias iref vdd 0 opastim_bias
xstage stage_out iref en cath anod code0 code1 code2 code3 code4
+ trim0 trim1 trim2 trim3 vdd vccd 0 opastim_stage
vprobe stage_out out 0

* Electrode and tester
relectrode out electrode 4k
celectrode electrode vret 25n
rtester    out vret {rtester}

* Sequence at code 31, or code 1 with upper_bits=0, vccd level through
* 2 kOhm with 1 ns edges
$sequence
eupper upper_source 0 en_source 0 {upper_bits}
ren    en_source    en    2k
rcath  cath_source  cath  2k
ranod  anod_source  anod  2k
rcode0 en_source    code0 2k
rcode1 upper_source code1 2k
rcode2 upper_source code2 2k
rcode3 upper_source code3 2k
rcode4 upper_source code4 2k

* Trim pins, vdd level through 10 kOhm
etrim0 trim0_source 0 vdd 0 {trim0}
etrim1 trim1_source 0 vdd 0 {trim1}
etrim2 trim2_source 0 vdd 0 {trim2}
etrim3 trim3_source 0 vdd 0 {trim3}
rtrim0 trim0_source trim0 10k
rtrim1 trim1_source trim1 10k
rtrim2 trim2_source trim2 10k
rtrim3 trim3_source trim3 10k
}]
}

proc transient {} {
    global time_step stop_time maximum_step
    return "tran [seconds $time_step] [seconds $stop_time] 0 [seconds $maximum_step]"
}

proc current_measures {suffix} {
    global anodic_time end_time average_window
    set lines {}
    foreach {phase to} [list cathodic $anodic_time anodic $end_time] {
        set from [seconds [expr {$to - $average_window}]]
        lappend lines "meas tran i_${phase}$suffix avg i(vprobe) from=$from to=[seconds $to]"
    }
    return [join $lines \n]
}

proc charge_measures {suffix} {
    global wake_time anodic_time stop_time
    return [join [list \
        "meas tran q_cathodic$suffix integ i(vprobe) from=[seconds $wake_time] to=[seconds $anodic_time]" \
        "meas tran q_anodic$suffix integ i(vprobe) from=[seconds $anodic_time] to=[seconds $stop_time]"] \n]
}

proc write_deck {name title control} {
    global folder
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel [netlist_text $title]
    puts $channel ".control\nset num_threads=1\nsave vprobe#branch\n$control\n.endc\n.end"
    close $channel
    return $path
}

# ngspice exits 0 after many failures, so its log is read as well
proc simulate {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        fail "ngspice failed on $deck: $message (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set errors [measure::log_errors $text]
    if {[llength $errors] > 0} {
        fail "ngspice reported [lindex $errors 0] (see $log)"
    }
    return $log
}

proc phase_pair {log cathodic anodic} {
    if {[catch {
        set found [measure::read_values $log [list $cathodic $anodic]]
        measure::magnitudes [dict get $found $cathodic] [dict get $found $anodic]
    } pair]} {
        fail $pair
    }
    return $pair
}

# ---------------------------------------------------------------------------
# Production measurement and trim
# ---------------------------------------------------------------------------

set deck [write_deck measure "trim bench: code-31 phase currents, output held" \
    "[transient]\n[current_measures {}]"]
lassign [phase_pair [simulate $deck] i_cathodic i_anodic] i_cathodic i_anodic

set trim_input [file join $folder trim_input.txt]
set channel [open $trim_input w]
puts $channel "i_cathodic = $i_cathodic"
puts $channel "i_anodic = $i_anodic"
close $channel

if {[catch {trim::code_from_file $trim_input} code]} {
    fail "trim procedure refused the measurement: $code"
}

# ---------------------------------------------------------------------------
# Repeat, then untrimmed and trimmed pulses into the electrode
# ---------------------------------------------------------------------------
# The last pulse runs at code 1 with the trim code found at code 31, where
# the mirror works in weak inversion and its threshold mismatch shows.

set control [join [list \
    [transient] [current_measures _repeat] \
    "alterparam rtester=$released_ohm" reset \
    [transient] [charge_measures _untrimmed] \
    {*}[lmap setting [trim_bits $code] {string cat "alterparam " $setting}] reset \
    [transient] [charge_measures _trimmed] \
    "alterparam upper_bits=0" reset \
    [transient] [charge_measures _small]] \n]
set deck [write_deck pulses "trim bench: repeat, untrimmed, trimmed and code-1 pulses" $control]
set log [simulate $deck]

lassign [phase_pair $log i_cathodic_repeat i_anodic_repeat] cathodic_repeat anodic_repeat
lassign [phase_pair $log q_cathodic_untrimmed q_anodic_untrimmed] q_cathodic_untrimmed q_anodic_untrimmed
lassign [phase_pair $log q_cathodic_trimmed q_anodic_trimmed] q_cathodic_trimmed q_anodic_trimmed
lassign [phase_pair $log q_cathodic_small q_anodic_small] q_cathodic_small q_anodic_small

if {[catch {
    set repeat [expr {max([measure::check_repeat i_cathodic $i_cathodic $cathodic_repeat],
                          [measure::check_repeat i_anodic $i_anodic $anodic_repeat])}]
    set untrimmed [measure::imbalance_pct $q_cathodic_untrimmed $q_anodic_untrimmed]
    set balance [measure::imbalance_pct $q_cathodic_trimmed $q_anodic_trimmed]
    set amplitude1 [measure::imbalance_pct $q_cathodic_small $q_anodic_small]
} message]} {
    fail $message
}

puts "trim_code = $code"
puts "repeat_pct = [format %.6g $repeat]"
puts "untrimmed_pct = [format %.6g $untrimmed]"
puts "balance_pct = [format %.6g $balance]"
puts "amplitude1_pct = [format %.6g $amplitude1]"
