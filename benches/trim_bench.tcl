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
# Timing
# ---------------------------------------------------------------------------
# The pulses run one 3.2 us wake cycle, then 31 cycles of each phase. Wake
# waits 30 us for the bias, which must settle within 20 us of the supply
# ramp. The production measurement holds the output at vret, where the
# currents settle within a few microseconds, so it runs 20 us phases and
# averages their last 10 us.

set cycle  3.2e-6
set cycles 31

proc schedule {wake phase tail} {
    global cycle
    set cathodic [expr {$wake + $cycle}]
    set anodic   [expr {$cathodic + $phase}]
    set end      [expr {$anodic + $phase}]
    return [dict create wake $wake cathodic $cathodic anodic $anodic \
        end $end stop [expr {$end + $tail}]]
}

set measurement    [schedule 10e-6 20e-6 1e-6]
set pulse          [schedule 30e-6 [expr {$cycles * $cycle}] 15e-6]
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
    global header netlist stage held_ohm middle_code measurement

    set trim [trim_bits $middle_code]
    set sequence {}
    foreach {source rise fall} {
            ven   wake_time     end_time
            vcath cathodic_time anodic_time
            vanod anodic_time   end_time} {
        lappend sequence [format "%-5s %-11s 0 pwl(0 0 {%s} 0 {%s+1e-9} {vccd} {%s} {vccd} {%s+1e-9} 0)" \
            $source [string range $source 1 end]_source $rise $rise $fall $fall]
    }
    set sequence [join $sequence \n]
    set timing [timing_parameters $measurement]

    return [subst -nocommands {$title
.include "$header"
.include "$netlist"
.include "$stage"

* Unchanged devices are bypassed. Against full evaluation the charges of
* two draws moved by at most 0.02 % of the phase charge, and the run took
* 28 % less CPU.
.options bypass=1

.param rtester=$held_ohm
.param $trim
.param $timing
.param upper_bits=1

* Supplies
vvdd  vdd  0 pwl(0 0 1u {vdd})
vvccd vccd 0 pwl(0 0 1u {vccd})
evret vret 0 vdd 0 0.5

* Bias and stage
xbias iref vdd 0 opastim_bias
xstage stage_out vret iref en cath anod 0 code0 code1 code2 code3 code4
+ trim0 trim1 trim2 trim3 vdd vccd 0 opastim_stage
vprobe stage_out out 0

* Electrode and tester
relectrode out electrode 4k
celectrode electrode vret 25n
rtester    out vret {rtester}

* Sequence at code 31, or code 1 with upper_bits=0, vccd level through
* 2 kOhm with 1 ns edges. Its times are parameters, so the measurement and
* the pulses share one netlist.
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

proc timing_parameters {times} {
    set settings {}
    foreach name {wake cathodic anodic end} {
        lappend settings ${name}_time=[seconds [dict get $times $name]]
    }
    return [join $settings]
}

proc transient {times} {
    global time_step maximum_step
    return "tran [seconds $time_step] [seconds [dict get $times stop]] 0 [seconds $maximum_step]"
}

proc current_measures {suffix} {
    global measurement average_window
    set lines {}
    foreach {phase to} [list cathodic [dict get $measurement anodic] \
                             anodic   [dict get $measurement end]] {
        set from [seconds [expr {$to - $average_window}]]
        lappend lines "meas tran i_${phase}$suffix avg i(vprobe) from=$from to=[seconds $to]"
    }
    return [join $lines \n]
}

proc charge_measures {suffix} {
    global pulse
    set wake     [seconds [dict get $pulse wake]]
    set anodic   [seconds [dict get $pulse anodic]]
    set stop     [seconds [dict get $pulse stop]]
    return [join [list \
        "meas tran q_cathodic$suffix integ i(vprobe) from=$wake to=$anodic" \
        "meas tran q_anodic$suffix integ i(vprobe) from=$anodic to=$stop"] \n]
}

proc write_deck {name title} {
    global folder
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel [netlist_text $title]
    puts $channel ".end"
    close $channel
    return $path
}

# ---------------------------------------------------------------------------
# ngspice session
# ---------------------------------------------------------------------------
# One ngspice process in pipe mode runs the measurement, hands its currents
# to the trim procedure here and then runs the pulses, so the whole bench
# is one netlist and one mismatch draw. Each group of commands ends with an
# echoed marker, and everything ngspice writes is kept in the log, which is
# searched for errors because ngspice goes on after them.

set marker "@@trim_bench_done"

proc spice_start {deck} {
    global session log
    set log [file rootname $deck].log
    close [open $log w]
    measure::start_up [file dirname $deck]
    cd [file dirname $deck]
    if {[catch {open "|stdbuf -oL ngspice -p 2>@1" r+} session]} {
        fail "ngspice did not start: $session"
    }
    fconfigure $session -buffering line
    spice_send [list "source $deck" "save vprobe#branch"]
}

proc spice_send {commands} {
    global session log marker
    foreach command $commands {
        puts $session $command
    }
    puts $session "echo $marker"

    set text {}
    set done 0
    while {[gets $session line] >= 0} {
        if {$line eq $marker} {
            set done 1
            break
        }
        append text $line \n
    }
    set channel [open $log a]
    puts -nonewline $channel $text
    close $channel
    if {!$done} {
        fail "ngspice ended before its commands were done (see $log)"
    }
    set errors [measure::log_errors $text]
    if {[llength $errors] > 0} {
        fail "ngspice reported [lindex $errors 0] (see $log)"
    }
    return $log
}

proc spice_stop {} {
    global session log
    puts $session quit
    flush $session
    set channel [open $log a]
    puts -nonewline $channel [read $session]
    close $channel
    if {[catch {close $session} message]} {
        fail "ngspice failed: $message (see $log)"
    }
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

spice_start [write_deck trim_bench "trim bench: code-31 phase currents, then pulses"]
set log [spice_send [list [transient $measurement] [current_measures {}]]]
lassign [phase_pair $log i_cathodic i_anodic] i_cathodic i_anodic

set trim_input [file join $folder trim_input.txt]
set channel [open $trim_input w]
puts $channel "i_cathodic = $i_cathodic"
puts $channel "i_anodic = $i_anodic"
close $channel

if {[catch {trim::code_from_file $trim_input} code]} {
    fail "trim procedure refused the measurement: $code"
}

# ---------------------------------------------------------------------------
# Untrimmed and trimmed pulses into the electrode
# ---------------------------------------------------------------------------
# At trim code 8 the trimmed pulse is the untrimmed one, so it is not run
# twice. The last pulse runs at code 1 with the trim code found at code 31,
# where the mirror works in weak inversion and its threshold mismatch shows.

set steps [list "alterparam rtester=$released_ohm" \
    {*}[lmap setting [timing_parameters $pulse] {string cat "alterparam " $setting}] reset \
    [transient $pulse] [charge_measures _untrimmed]]
if {$code != $middle_code} {
    lappend steps \
        {*}[lmap setting [trim_bits $code] {string cat "alterparam " $setting}] reset \
        [transient $pulse] [charge_measures _trimmed]
}
lappend steps "alterparam upper_bits=0" reset [transient $pulse] [charge_measures _small]
set log [spice_send $steps]
spice_stop

lassign [phase_pair $log q_cathodic_untrimmed q_anodic_untrimmed] q_cathodic_untrimmed q_anodic_untrimmed
if {$code != $middle_code} {
    lassign [phase_pair $log q_cathodic_trimmed q_anodic_trimmed] q_cathodic_trimmed q_anodic_trimmed
} else {
    set q_cathodic_trimmed $q_cathodic_untrimmed
    set q_anodic_trimmed   $q_anodic_untrimmed
}
lassign [phase_pair $log q_cathodic_small q_anodic_small] q_cathodic_small q_anodic_small

# The trimmed pulse must show the trim code, so a code that never reached
# the mirror fails the bench.
if {[catch {trim::verify $q_anodic_untrimmed $q_anodic_trimmed $code} trim_error]} {
    fail "trimmed pulse: $trim_error"
}

if {[catch {
    set untrimmed [measure::imbalance_pct $q_cathodic_untrimmed $q_anodic_untrimmed]
    set balance [measure::imbalance_pct $q_cathodic_trimmed $q_anodic_trimmed]
    set amplitude1 [measure::imbalance_pct $q_cathodic_small $q_anodic_small]
} message]} {
    fail $message
}

puts "trim_code = $code"
puts "trim_error_pct = [format %.6g $trim_error]"
puts "untrimmed_pct = [format %.6g $untrimmed]"
puts "balance_pct = [format %.6g $balance]"
puts "amplitude1_pct = [format %.6g $amplitude1]"
