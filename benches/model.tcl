# ---------------------------------------------------------------------------
# model.tcl                      block runs and figures of the channel model
# ---------------------------------------------------------------------------

namespace eval model {
    variable control_edge 1e-9
    variable offset_edge  100e-9
    variable offset       0.9
    variable middle_trim  8
    variable cycle        3.2e-6
    variable wake_time    30e-6
    variable pulse_gap    15e-6
}

proc model::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc model::seconds {value} {
    return [format %.9g $value]
}

proc model::require_numbers {values names} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no value for $name"
        }
        if {![is_number [dict get $values $name]]} {
            error "$name is not a number: [dict get $values $name]"
        }
    }
}

# ---------------------------------------------------------------------------
# Block run schedule
# ---------------------------------------------------------------------------
# A window holds every input of the stage for its length. Its current is
# averaged over the window's last "average" seconds, and "integrate" takes
# the charge of the whole window for the charge delay of an edge.

proc model::window {name length state args} {
    set window [dict merge {en 0 cath 0 anod 0 code 0 trim 8 offset 0 average 0 integrate 0} $state]
    dict set window name $name
    dict set window length $length
    return [dict merge $window $args]
}

# A phase's first window is longer, because the current starts about
# 0.55 us after the phase input and takes another microsecond to settle to
# 0.05 %. A code step settles within 0.6 us to 0.03 % of its current.
proc model::phase_window {name first state args} {
    if {$first} {
        return [window $name 2.0e-6 $state average 0.8e-6 {*}$args]
    }
    return [window $name 1.2e-6 $state average 0.6e-6 {*}$args]
}

# Bit currents and the mirror ratio at trim code 8. The cathodic phase
# steps up from code 1 to code 16, where the anodic phase takes over, runs
# code 31 and steps down to code 1. The phase edge is taken at code 16
# because at code 1 the mirror gate needs microseconds to settle.
proc model::dnl_schedule {} {
    set windows [list [window ramp 3.5e-6 {}] [window wake 2.0e-6 {en 1 code 1}]]
    foreach code {1 2 4 8 16} {
        lappend windows [phase_window c$code [expr {$code == 1}] [list en 1 cath 1 code $code]]
    }
    foreach code {16 31 8 4 2 1} {
        lappend windows [phase_window a$code [expr {$code == 16}] [list en 1 anod 1 code $code]]
    }
    return $windows
}

# Trim codes and compliance at code 31, then the edges as they occur in a
# pulse: cathodic start after an idle stretch, cathodic end, cathodic to
# anodic, and anodic end together with en.
proc model::agreement_schedule {} {
    set step  1.6e-6
    set tail  0.8e-6
    set edge  1.2e-6
    set windows [dnl_schedule]
    for {set trim 0} {$trim < 16} {incr trim} {
        lappend windows [window t$trim $step [list en 1 anod 1 code 31 trim $trim] average $tail]
    }
    lappend windows \
        [window ahigh $step {en 1 anod 1 code 31 offset 1} average $tail] \
        [window alow  $step {en 1 anod 1 code 31 offset -1} average $tail] \
        [window amid  $step {en 1 anod 1 code 31} average $tail] \
        [window idle  $edge {en 1 code 31}] \
        [phase_window chigh 1 {en 1 cath 1 code 31 offset 1}] \
        [window clow  $step {en 1 cath 1 code 31 offset -1} average $tail] \
        [window cmid  $step {en 1 cath 1 code 31} average $tail] \
        [window coff  $edge {en 1 code 31} integrate 1] \
        [phase_window con 1 {en 1 cath 1 code 31} integrate 1] \
        [phase_window cross 1 {en 1 anod 1 code 31} integrate 1] \
        [window sleep $edge {code 31} integrate 1]
    return $windows
}

proc model::schedule_end {windows} {
    set time 0.0
    foreach window $windows {
        set time [expr {$time + [dict get $window length]}]
    }
    return $time
}

# Level of one input in a window: a logic input, a bit of the code or of
# the trim code, or the output's offset from vret
proc model::input_level {window input} {
    switch -glob $input {
        en - cath - anod {return [dict get $window $input]}
        code? {return [expr {([dict get $window code] >> [string index $input end]) & 1}]}
        trim? {return [expr {([dict get $window trim] >> [string index $input end]) & 1}]}
        offset {return [dict get $window offset]}
    }
    error "unknown input $input"
}

# PWL points of one input, with an edge wherever its level changes
proc model::pwl {windows input scale edge} {
    set time 0.0
    set level [input_level [lindex $windows 0] $input]
    set points [list 0 [expr {$level * $scale}]]
    foreach window $windows {
        set next [input_level $window $input]
        if {$next != $level} {
            lappend points [seconds $time] [expr {$level * $scale}] \
                [seconds [expr {$time + $edge}]] [expr {$next * $scale}]
            set level $next
        }
        set time [expr {$time + [dict get $window length]}]
    }
    return "pwl([join $points])"
}

proc model::measures {windows probe} {
    set lines {}
    set time 0.0
    foreach window $windows {
        set end [expr {$time + [dict get $window length]}]
        set name [dict get $window name]
        if {[dict get $window average] > 0} {
            set from [expr {$end - [dict get $window average]}]
            lappend lines "meas tran i_$name avg i($probe) from=[seconds $from] to=[seconds $end]"
        }
        if {[dict get $window integrate]} {
            lappend lines "meas tran q_$name integ i($probe) from=[seconds $time] to=[seconds $end]"
        }
        set time $end
    }
    return [join $lines \n]
}

proc model::measured_names {windows} {
    set names {}
    foreach window $windows {
        if {[dict get $window average] > 0} {lappend names i_[dict get $window name]}
        if {[dict get $window integrate]} {lappend names q_[dict get $window name]}
    }
    return $names
}

proc model::window_length {windows name} {
    foreach window $windows {
        if {[dict get $window name] eq $name} {
            return [dict get $window length]
        }
    }
    error "no window $name"
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
# PWL levels are 0 or 1 and are scaled to the supply by E sources, so one
# schedule serves every corner. The stage's inputs are at vccd level
# through the tester's 2 kOhm with 1 ns edges, the trim pins at vdd level
# through 10 kOhm. The probe vout carries the current leaving the stage.

proc model::input_sources {windows} {
    variable control_edge
    set lines {}
    foreach input {en cath anod code0 code1 code2 code3 code4 trim0 trim1 trim2 trim3} {
        set trim [string match trim? $input]
        lappend lines \
            [format "v%-6s %-11s 0 %s" $input ${input}_unit [pwl $windows $input 1 $control_edge]] \
            [format "e%-6s %-11s 0 %-11s 0 %s" $input ${input}_drive ${input}_unit \
                [expr {$trim ? "{vdd}" : "{vccd}"}]] \
            [format "r%-6s %-11s %-6s %s" $input ${input}_drive $input [expr {$trim ? "10k" : "2k"}]]
    }
    return [join $lines \n]
}

proc model::transistors {header netlist stage} {
    return [subst -nocommands {.include "$header"
.include "$netlist"
.include "$stage"

* Supplies, bias and stage
vvdd  vdd  0 pwl(0 0 1u {vdd})
vvccd vccd 0 pwl(0 0 1u {vccd})
xbias iref vdd 0 opastim_bias
xstage out vret iref en cath anod 0 code0 code1 code2 code3 code4
+ trim0 trim1 trim2 trim3 vdd vccd 0 opastim_stage}]
}

proc model::behavioural {vdd vccd parameters {short 0}} {
    set card [card $parameters]
    return [subst -nocommands {.param vdd=$vdd vccd=$vccd
.options method=gear

* Supplies and model
vvdd  vdd  0 pwl(0 0 1u {vdd})
vvccd vccd 0 pwl(0 0 1u {vccd})
nchannel out vret en cath anod $short code0 code1 code2 code3 code4
+ trim0 trim1 trim2 trim3 vdd vccd 0 channel
$card}]
}

# Output held at vret, or 0.9 V either side of it, by the tester
proc model::block_deck {title circuit windows} {
    variable offset_edge
    variable offset
    set end [seconds [schedule_end $windows]]
    set inputs [input_sources $windows]
    set step [pwl $windows offset $offset $offset_edge]
    return [subst -nocommands {$title
$circuit

$inputs

* Tester
evret vret 0 vdd 0 0.5
vstep held vret $step
vout  out  held 0

.tran 10n $end 0 200n
.save i(vout)
}]
}

# Output into the electrode
proc model::pulse_deck {title circuit windows} {
    set end [seconds [schedule_end $windows]]
    set inputs [input_sources $windows]
    return [subst -nocommands {$title
$circuit

$inputs

* Electrode
evret      vret      0         vdd 0 0.5
vout       out       electrode 0
relectrode electrode plate     4k
celectrode plate     vret      25n

.tran 20n $end 0 200n
.save i(vout)
}]
}

# Pulses as the sequencer runs them: one wake cycle, 31 cycles of each
# phase, then sleep. The first waits 30 us for the bias, as the trim bench
# does.
proc model::pulse_schedule {codes} {
    variable cycle
    variable wake_time
    variable pulse_gap
    set phase [expr {31 * $cycle}]
    set windows [list [window sleep $wake_time {}]]
    foreach code $codes {
        lappend windows \
            [window wake$code     $cycle     [list en 1 code $code] integrate 1] \
            [window cathodic$code $phase     [list en 1 cath 1 code $code] integrate 1] \
            [window anodic$code   $phase     [list en 1 anod 1 code $code] integrate 1] \
            [window rest$code     $pulse_gap [list code $code] integrate 1]
    }
    return $windows
}

# Phase charges of one pulse: the cathodic from en to the anodic edge and
# the anodic from there to the next pulse
proc model::pulse_charges {values code} {
    set names [list q_wake$code q_cathodic$code q_anodic$code q_rest$code]
    require_numbers $values $names
    lassign [lmap name $names {dict get $values $name}] wake cathodic anodic rest
    return [list [expr {$wake + $cathodic}] [expr {$anodic + $rest}]]
}

# ---------------------------------------------------------------------------
# Parameters from the block run
# ---------------------------------------------------------------------------
# Block run values are signed as the current leaving the stage, so every
# cathodic value is negative and every anodic one positive.

proc model::cathodic {values name} {
    set value [dict get $values $name]
    if {$value >= 0} {
        error "$name = $value must be negative (cathodic)"
    }
    return [expr {-$value}]
}

proc model::anodic {values name} {
    set value [dict get $values $name]
    if {$value <= 0} {
        error "$name = $value must be positive (anodic)"
    }
    return $value
}

# Bit currents from the cathodic windows at codes 1 to 16, and the mirror
# ratio at trim code 8 from each code's anodic and cathodic currents. The
# model's code-31 current is the bit sum, so the code-31 ratio is taken
# against that sum.
proc model::dnl_parameters {values} {
    set names {}
    foreach code {1 2 4 8 16} {lappend names i_c$code}
    foreach code {1 2 4 8 16 31} {lappend names i_a$code}
    require_numbers $values $names

    set parameters [dict create]
    set bit 0
    set sum 0.0
    foreach code {1 2 4 8 16} {
        set current [cathodic $values i_c$code]
        if {$bit > 0 && $current <= [dict get $parameters ibit[expr {$bit - 1}]]} {
            error "bit $bit current $current is not above bit [expr {$bit - 1}]'s"
        }
        dict set parameters ibit$bit $current
        dict set parameters ratio$code [expr {[anodic $values i_a$code] / $current}]
        set sum [expr {$sum + $current}]
        incr bit
    }
    dict set parameters ratio31 [expr {[anodic $values i_a31] / $sum}]
    return $parameters
}

# Each trim code's anodic current at code 31 over trim code 8's
proc model::trim_parameters {values} {
    variable middle_trim
    set names {}
    for {set trim 0} {$trim < 16} {incr trim} {lappend names i_t$trim}
    require_numbers $values $names
    set reference [anodic $values i_t$middle_trim]
    set parameters [dict create]
    for {set trim 0} {$trim < 16} {incr trim} {
        dict set parameters trim_ratio$trim [expr {[anodic $values i_t$trim] / $reference}]
    }
    return $parameters
}

# Output conductance from the code-31 currents at vret +0.9 V and -0.9 V.
# A sink's current rises with its output voltage and a source's falls.
proc model::conductance_parameters {values} {
    variable offset
    require_numbers $values {i_chigh i_clow i_ahigh i_alow}
    set span [expr {2.0 * $offset}]
    return [dict create \
        gcath [expr {([cathodic $values i_chigh] - [cathodic $values i_clow]) / $span}] \
        ganod [expr {([anodic $values i_alow] - [anodic $values i_ahigh]) / $span}]]
}

# Charge delay of each edge: the charge an ideal step would carry less the
# charge carried, over the settled current. It is the time constant of a
# first-order lag with the same charge. The cross window holds the
# cathodic end and the anodic start, so the cathodic end's own delay,
# measured into an idle window, is taken out of it first.
proc model::edge_parameters {values windows} {
    set names {i_cmid q_coff i_con q_con i_cross q_cross q_sleep}
    require_numbers $values $names
    foreach name {i_cmid q_coff i_con q_con} {cathodic $values $name}
    foreach name {i_cross q_sleep} {anodic $values $name}
    foreach name $names {
        set $name [expr {double([dict get $values $name])}]
    }
    set cathodic_on  [expr {[window_length $windows con] - $q_con / $i_con}]
    set cathodic_off [expr {$q_coff / $i_cmid}]
    set carried      [expr {$q_cross - $i_con * $cathodic_off}]
    set anodic_on    [expr {[window_length $windows cross] - $carried / $i_cross}]
    set anodic_off   [expr {$q_sleep / $i_cross}]
    set parameters [dict create tau_cath_on $cathodic_on tau_cath_off $cathodic_off \
        tau_anod_on $anodic_on tau_anod_off $anodic_off]
    dict for {name value} $parameters {
        if {$value <= 0} {
            error "$name = $value: the edge carries more charge than a step, which no lag can give"
        }
    }
    return $parameters
}

# ---------------------------------------------------------------------------
# DNL
# ---------------------------------------------------------------------------
# End-point LSB of one phase: the code-31 current less the code-0 current,
# over 31. Every step's DNL is its size in that LSB, less one.

proc model::dnl {currents} {
    if {[llength $currents] != 32} {
        error "32 code currents needed, [llength $currents] given"
    }
    foreach current $currents {
        if {![is_number $current]} {
            error "code current is not a number: $current"
        }
        if {$current < 0} {
            error "code currents must be magnitudes: $current"
        }
    }
    set lsb [expr {([lindex $currents 31] - [lindex $currents 0]) / 31.0}]
    if {$lsb <= 0} {
        error "code 31 current [lindex $currents 31] is not above code 0's"
    }
    set steps {}
    for {set code 1} {$code < 32} {incr code} {
        lappend steps [expr {([lindex $currents $code] - [lindex $currents [expr {$code - 1}]]) / $lsb - 1.0}]
    }
    return $steps
}

proc model::largest_magnitude {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set largest 0.0
    foreach value $values {
        if {![is_number $value]} {
            error "not a number: $value"
        }
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# Largest DNL magnitude over both phases
proc model::dnl_lsb {cathodic anodic} {
    return [expr {max([largest_magnitude [dnl $cathodic]], [largest_magnitude [dnl $anodic]])}]
}

# Model code currents, signed as leaving the stage, as magnitudes
proc model::code_currents {values phase} {
    set currents {}
    for {set code 0} {$code < 32} {incr code} {
        set name [expr {$phase eq "cathodic" ? "ic$code" : "ia$code"}]
        require_numbers $values [list $name]
        set value [dict get $values $name]
        if {$phase eq "cathodic"} {
            set value [expr {-$value}]
        }
        if {$value < 0} {
            error "$name = [dict get $values $name] has the wrong sign for the $phase phase"
        }
        lappend currents $value
    }
    return $currents
}

# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

proc model::error_pct {model transistor} {
    if {![is_number $model] || ![is_number $transistor]} {
        error "charges must be numbers: $model $transistor"
    }
    if {$transistor == 0 || $model * $transistor <= 0} {
        error "model charge $model and transistor charge $transistor must have one sign"
    }
    return [expr {abs($model / $transistor - 1.0) * 100.0}]
}

# Worse of the two phases' charge errors, each pair cathodic then anodic
proc model::agreement_pct {model transistor} {
    if {[llength $model] != 2 || [llength $transistor] != 2} {
        error "a cathodic and an anodic charge are needed: $model; $transistor"
    }
    return [expr {max([error_pct [lindex $model 0] [lindex $transistor 0]],
                      [error_pct [lindex $model 1] [lindex $transistor 1]])}]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc model::fail {bench message} {
    puts stderr "$bench: $message"
    exit 1
}

proc model::environment {bench name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail $bench "$name is not set"
    }
    return $::env($name)
}

# ngspice exits 0 after many failures, so its log is read as well
proc model::simulate {bench deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    measure::start_up $folder
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $deck > $log 2>@1} message]} {
        fail $bench "ngspice failed on $deck: $message (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set errors [measure::log_errors $text]
    if {[llength $errors] > 0} {
        fail $bench "ngspice reported [lindex $errors 0] (see $log)"
    }
    return $log
}

proc model::write_deck {path text control} {
    set channel [open $path w]
    puts $channel $text
    puts $channel ".control\nset num_threads=1\n$control\n.endc\n.end"
    close $channel
    return $path
}

proc model::compile {bench source folder} {
    set osdi [file join $folder opastim_channel.osdi]
    file delete $osdi
    set log [file join $folder openvaf.log]
    if {[catch {exec openvaf $source -o $osdi > $log 2>@1} message]} {
        fail $bench "openvaf failed on $source: $message (see $log)"
    }
    if {![file isfile $osdi]} {
        fail $bench "openvaf wrote no $osdi (see $log)"
    }
    return $osdi
}

proc model::read_log {bench log names} {
    if {[catch {measure::read_values $log $names} values]} {
        fail $bench $values
    }
    return $values
}

# ---------------------------------------------------------------------------
# Model decks
# ---------------------------------------------------------------------------

proc model::card {parameters} {
    set lines {}
    dict for {name value} $parameters {
        lappend lines [format "+ %-13s = %.10g" $name $value]
    }
    return ".model channel opastim_channel\n[join $lines \n]"
}

# Model held at vret, one operating point for each code of each phase at
# trim code 8. The inputs are DC sources through the tester's resistors.
proc model::code_deck {title vdd vccd parameters} {
    set logic {}
    foreach input {en cath anod code0 code1 code2 code3 code4} {
        lappend logic [format "v%-6s %-13s 0 0" $input ${input}_source]
        lappend logic [format "r%-6s %-13s %-5s 2k" $input ${input}_source $input]
    }
    set logic [join $logic \n]
    set card [card $parameters]
    return [subst -nocommands {$title
.options method=gear

vvdd  vdd  0 $vdd
vvccd vccd 0 $vccd
$logic
vtrim3 trim3_source 0 $vdd
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3_source trim3 10k

nchannel out vret en cath anod 0 code0 code1 code2 code3 code4
+ trim0 trim1 trim2 trim3 vdd vccd 0 channel
$card

evret vret 0 vdd 0 0.5
vout  out  vret 0
}]
}

proc model::code_control {osdi vccd} {
    set lines [list "pre_osdi $osdi" "alter ven dc = $vccd"]
    foreach {phase source prefix} {cathodic vcath ic anodic vanod ia} {
        lappend lines "alter $source dc = $vccd"
        for {set code 0} {$code < 32} {incr code} {
            for {set bit 0} {$bit < 5} {incr bit} {
                lappend lines "alter vcode$bit dc = [expr {(($code >> $bit) & 1) * $vccd}]"
            }
            lappend lines op "let $prefix$code = i(vout)" "print $prefix$code"
        }
        lappend lines "alter $source dc = 0"
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Record of pulses
# ---------------------------------------------------------------------------
# Pulses of code 31 and 31 cycles at 300 Hz into the electrode, one at the
# start of every period from the wake time on. en rises at a pulse's start,
# the first phase follows one cycle later, and en falls with the second
# phase. The shorting input is high from there to the next start.

namespace eval model {
    variable record_period 3.33333333e-3
    variable record_pulses 1000
    variable record_code   31
    variable record_cycles 31
    variable record_steps  40
    variable electrode_capacitance 25e-9
}

proc model::pulse_length {cycles gap} {
    variable cycle
    return [expr {(1 + 2 * $cycles) * $cycle + $gap}]
}

# Start and end of every pulse
proc model::pulse_spans {count first period length} {
    if {$count < 1} {
        error "at least one pulse is needed, $count given"
    }
    if {$length <= 0 || $length >= $period} {
        error "pulse length $length must lie between 0 and the period $period"
    }
    set spans {}
    for {set pulse 0} {$pulse < $count} {incr pulse} {
        set start [expr {$first + $pulse * $period}]
        lappend spans [list $start [expr {$start + $length}]]
    }
    return $spans
}

# One input through the tester's 2 kOhm, high for "width" seconds from
# "delay" in every period, or held low
proc model::pulse_input {input delay width period} {
    variable control_edge
    if {$width <= 0} {
        set source 0
    } else {
        set source [format "pulse(0 {vccd} %s %s %s %s %s)" [seconds $delay] $control_edge \
            $control_edge [seconds [expr {$width - $control_edge}]] [seconds $period]]
    }
    return [format "v%-6s %-12s 0 %s\nr%-6s %-12s %-6s 2k" \
        $input ${input}_drive $source $input ${input}_drive $input]
}

# Model into the electrode. The order names the first phase, and the gap
# lies between the phases.
proc model::record_deck {title vdd vccd parameters trim count order gap shorted} {
    variable wake_time
    variable cycle
    variable record_period
    variable record_code
    variable record_cycles
    variable record_steps
    variable electrode_capacitance

    if {$order ni {cathodic anodic}} {
        error "order must be cathodic or anodic first, not $order"
    }
    if {$trim < 0 || $trim > 15} {
        error "trim code $trim lies outside 0 to 15"
    }
    set phase  [expr {$record_cycles * $cycle}]
    set length [pulse_length $record_cycles $gap]
    set end    [expr {$wake_time + $count * $record_period}]
    lassign [expr {$order eq "cathodic" ? {cath anod} : {anod cath}}] first second

    set inputs [list \
        [pulse_input en $wake_time $length $record_period] \
        [pulse_input $first [expr {$wake_time + $cycle}] $phase $record_period] \
        [pulse_input $second [expr {$wake_time + $cycle + $phase + $gap}] $phase $record_period] \
        [pulse_input short [expr {$wake_time + $length}] \
            [expr {$shorted ? $record_period - $length : 0}] $record_period]]
    lappend inputs "vcode  code_drive   0 {vccd}"
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend inputs [format "rcode%d code%d        %-12s 2k" $bit $bit \
            [expr {($record_code >> $bit) & 1 ? "code_drive" : "0"}]]
    }
    lappend inputs "vtrim  trim_drive   0 {vdd}"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend inputs [format "rtrim%d trim%d        %-12s 10k" $bit $bit \
            [expr {($trim >> $bit) & 1 ? "trim_drive" : "0"}]]
    }
    set inputs [join $inputs \n]
    set circuit [behavioural $vdd $vccd $parameters short]
    set step [seconds [expr {$record_period / $record_steps}]]
    set end [seconds $end]

    return [subst -nocommands {$title
$circuit

$inputs

* Electrode
evret      vret      0         vdd 0 0.5
vout       out       electrode 0
relectrode electrode plate     4k
celectrode plate     vret      $electrode_capacitance

.tran 1u $end 0 $step
.save i(vout) v(plate) v(vret)
}]
}

# Electrode voltage of a one-pulse deck where the second phase starts and
# at the end. The capacitor integrates with the record's own steps, where
# integrating the current between coarse points would be 0.05 % off.
proc model::record_measures {gap} {
    variable wake_time
    variable cycle
    variable record_cycles
    variable record_period
    set split [seconds [expr {$wake_time + $cycle + $record_cycles * $cycle + $gap}]]
    set end [seconds [expr {$wake_time + $record_period}]]
    return [join [list "let held = v(plate) - v(vret)" \
        "meas tran v_first find held at=$split" \
        "meas tran v_second find held at=$end"] \n]
}

# Phase charges, signed as leaving the stage, from those two voltages
proc model::record_charges {values order} {
    variable electrode_capacitance
    require_numbers $values {v_first v_second}
    set first [expr {$electrode_capacitance * [dict get $values v_first]}]
    set second [expr {$electrode_capacitance * ([dict get $values v_second] - [dict get $values v_first])}]
    switch -- $order {
        cathodic {return [list $first $second]}
        anodic   {return [list $second $first]}
    }
    error "order must be cathodic or anodic first, not $order"
}

# Trim codes one off the best. The anodic charge scales with the trim
# ratio, so the net charge of every code follows from one pulse at trim
# code 8. The code below the best is taken, and the one above when the best
# is code 0.
proc model::record_trim {cathodic anodic parameters} {
    variable middle_trim
    lassign [measure::magnitudes $cathodic $anodic] cathodic anodic
    set names {}
    for {set trim 0} {$trim < 16} {incr trim} {lappend names trim_ratio$trim}
    require_numbers $parameters $names
    set reference [dict get $parameters trim_ratio$middle_trim]

    set nets {}
    for {set trim 0} {$trim < 16} {incr trim} {
        lappend nets [expr {$anodic * [dict get $parameters trim_ratio$trim] / $reference - $cathodic}]
    }
    set best 0
    for {set trim 1} {$trim < 16} {incr trim} {
        if {abs([lindex $nets $trim]) < abs([lindex $nets $best])} {
            set best $trim
        }
    }
    set off [expr {$best > 0 ? $best - 1 : 1}]
    return [list $best $off [expr {[lindex $nets $off] / $cathodic * 100.0}]]
}

# wrdata table of time and the electrode's voltage
proc model::read_wave {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such readable file"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0 0] ne "time" || [llength [lindex $lines 0]] != 2} {
        error "$path: header '[lindex $lines 0]' is not time and one voltage"
    }
    set times {}
    set volts {}
    set previous -inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != 2} {
            error "$path:$number: expected two numbers: $line"
        }
        lassign $line time volt
        if {![is_number $time] || ![is_number $volt]} {
            error "$path:$number: not a number: $line"
        }
        if {$time < $previous} {
            error "$path:$number: time falls"
        }
        set previous $time
        lappend times $time
        lappend volts $volt
    }
    if {[llength $times] < 2} {
        error "$path: fewer than two time points"
    }
    return [list $times $volts]
}

# Largest magnitude outside every pulse, from each second phase's end to the
# next start, and the value at each pulse's end
proc model::held_between {times volts spans} {
    if {[llength $times] != [llength $volts] || [llength $times] < 2} {
        error "[llength $times] times and [llength $volts] voltages given"
    }
    if {[llength $spans] == 0} {
        error "no pulses"
    }
    if {[lindex $times end] < [lindex $spans end 1]} {
        error "the wave ends at [lindex $times end], before the last pulse ends at [lindex $spans end 1]"
    }
    set largest -1.0
    set ends {}
    set pulse 0
    lassign [lindex $spans 0] start end
    set previous_time [lindex $times 0]
    set previous_volt [lindex $volts 0]
    foreach time $times volt $volts {
        while {$pulse < [llength $spans] && $time >= $end} {
            if {$time == $previous_time} {
                lappend ends $volt
            } else {
                set share [expr {($end - $previous_time) / ($time - $previous_time)}]
                lappend ends [expr {$previous_volt + $share * ($volt - $previous_volt)}]
            }
            set largest [expr {max($largest, abs([lindex $ends end]))}]
            incr pulse
            if {$pulse < [llength $spans]} {
                lassign [lindex $spans $pulse] start end
            }
        }
        if {$pulse == [llength $spans] || $time <= $start} {
            set largest [expr {max($largest, abs($volt))}]
        }
        set previous_time $time
        set previous_volt $volt
    }
    return [list $largest $ends]
}

# Last value of a wave that reaches the deck's end
proc model::final_value {times volts end} {
    if {[llength $times] == 0 || [llength $times] != [llength $volts]} {
        error "[llength $times] times and [llength $volts] voltages given"
    }
    if {abs([lindex $times end] - $end) > 1e-9 * $end} {
        error "the wave ends at [lindex $times end], not at $end"
    }
    return [lindex $volts end]
}
