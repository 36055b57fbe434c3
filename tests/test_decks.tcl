# ---------------------------------------------------------------------------
# test_decks.tcl                 deck measurements on known waveforms
# ---------------------------------------------------------------------------

source [file join $root benches measure.tcl]

set decks  [file join $root tests decks]
set folder [file join $root build unit_decks]

# Unit deck runs
# Each deck runs once, in a folder with the sign-off decks' start-up lines.
# Its cases are marked by lines "@@case NAME", and the lines ahead of the
# first mark belong to every case.
proc deck_log {name} {
    global decks folder logs
    if {[info exists logs($name)]} {
        return $logs($name)
    }
    set deck [file join $decks $name]
    if {![file readable $deck]} {
        error "$deck: no such readable file"
    }
    file mkdir $folder
    measure::start_up $folder
    set here [pwd]
    cd $folder
    set status [catch {exec stdbuf -oL ngspice -b $deck 2>@1} text]
    cd $here
    if {$status && ![string match "*@@case*" $text]} {
        error "$name: ngspice failed: $text"
    }
    set logs($name) $text
    return $text
}

proc deck_case {name case} {
    set text [deck_log $name]
    set common {}
    set found {}
    set current {}
    foreach line [split $text \n] {
        if {[regexp {^@@case (\w+)$} $line -> current]} {
            continue
        }
        if {$current eq ""} {
            append common $line \n
        } elseif {$current eq $case} {
            append found $line \n
        }
    }
    if {$found eq ""} {
        error "$name: no case $case"
    }
    return $common$found
}

# The figure of a case, refused where ngspice reported an error in it
proc deck_value {name case figure} {
    set text [deck_case $name $case]
    set errors [measure::log_errors $text]
    if {[llength $errors] > 0} {
        error "$name $case: [join $errors {; }]"
    }
    return [dict get [measure::values $text [list $figure]] $figure]
}

# The figure as printed, or none, ignoring errors
proc deck_printed {name case figure} {
    if {[catch {measure::values [deck_case $name $case] [list $figure]} found]} {
        return none
    }
    return [dict get $found $figure]
}

# Settling
# The overshoot re-enters the 2 % band at 2.601 us, 1.601 us after its
# event; the first sample after that is 1 to 10 ns later. The sinking
# signal re-enters at 5.98 us.
test_near  decks.settle.overshoot     {deck_value settle.sp overshoot settle_us}   1.606 0.006
test_near  decks.settle.final         {deck_value settle.sp overshoot settle_final} 1.0  1e-9
test_near  decks.settle.last_sample   {deck_value settle.sp last_sample settle_us} 1.606 0.006
test_near  decks.settle.before_dip    {deck_value settle.sp before_dip settle_us}  1.606 0.006
test_near  decks.settle.after_dip     {deck_value settle.sp after_dip settle_us}   0.965 0.006
test_near  decks.settle.sinking       {deck_value settle.sp sinking settle_us}     0.985 0.006
test_near  decks.settle.sinking_final {deck_value settle.sp sinking settle_final}  -1.0 1e-9
test_near  decks.settle.settled       {deck_value settle.sp settled settle_us}     0.0   1e-12
test_error decks.settle.never         {deck_value settle.sp never never_us}        "*outside its band at the end*"
test       decks.settle.never_figure  {deck_printed settle.sp never never_us}      none
test_error decks.settle.outside       {deck_value settle.sp outside outside_us}    "*lies outside the run*"
test       decks.settle.outside_figure {deck_printed settle.sp outside outside_us} none

# Largest magnitude
# 5 against 3 of the other sign, first and last; the window to 4 us holds
# the 3 alone.
test_near  decks.peak.positive_first {deck_value peak.sp positive_first peak_magnitude} 5.0 1e-9
test_near  decks.peak.negative_first {deck_value peak.sp negative_first peak_magnitude} 5.0 1e-9
test_near  decks.peak.positive_last  {deck_value peak.sp positive_last peak_magnitude}  5.0 1e-9
test_near  decks.peak.negative_last  {deck_value peak.sp negative_last peak_magnitude}  5.0 1e-9
test_near  decks.peak.window         {deck_value peak.sp window peak_magnitude}         3.0 1e-9
test_error decks.peak.outside        {deck_value peak.sp outside peak_magnitude}        "*lies outside the run*"
test       decks.peak.outside_figure {deck_printed peak.sp outside peak_magnitude}      none

# Edge peaks
# The worst edge is the first (7) or the last (-9); the spike of 20 lies
# outside every window.
test_near  decks.edge_peak.first        {deck_value edge_peak.sp first first_peak} 7.0 1e-9
test_near  decks.edge_peak.last         {deck_value edge_peak.sp last last_peak}   9.0 1e-9
test_error decks.edge_peak.never        {deck_value edge_peak.sp never never_peak} "*does not fall through*"
test       decks.edge_peak.never_figure {deck_printed edge_peak.sp never never_peak} none

# Charge
# 1 nC sunk, then 0.99 or 1.01 nC sourced: 1 % either way.
test_near  decks.charge.lower        {deck_value charge.sp anodic_lower share_pct}   1.0   1e-6
test_near  decks.charge.lower_phase  {deck_value charge.sp anodic_lower phase_nc}    1.0   1e-6
test_near  decks.charge.higher       {deck_value charge.sp anodic_higher share_pct}  1.0   1e-6
test_near  decks.charge.window       {deck_value charge.sp cathodic_only share_pct}  100.0 1e-6
test_error decks.charge.no_cathodic  {deck_value charge.sp no_cathodic never_pct}    "*no cathodic charge*"
test       decks.charge.no_cathodic_figure {deck_printed charge.sp no_cathodic never_pct} none
test_error decks.charge.outside      {deck_value charge.sp outside outside_pct}      "*lies outside the run*"
test       decks.charge.outside_figure {deck_printed charge.sp outside outside_pct}  none

# Gaps and crossings
# b rises 30 ns after a and falls 20 ns ahead of it. Without a window both
# land on the bump in the supply ramp.
test_near  decks.gap.rise          {deck_value gap.sp rise rise_ns}   30.0 1e-6
test_near  decks.gap.fall          {deck_value gap.sp fall fall_ns}  -20.0 1e-6
test_near  decks.gap.ramp          {deck_value gap.sp ramp ramp_ns}    0.0 1e-6
test_error decks.gap.never         {deck_value gap.sp never never_ns}  "*v(stay) does not fall through*"
test       decks.gap.never_figure  {deck_printed gap.sp never never_ns} none
test_near  decks.latest.middle     {deck_value gap.sp latest_middle latest_us} 5.205 1e-9
test_near  decks.latest.first      {deck_value gap.sp latest_first latest_us}  5.205 1e-9
test_near  decks.latest.last       {deck_value gap.sp latest_last latest_us}   5.205 1e-9
test_error decks.latest.never      {deck_value gap.sp latest_never never_us}   "*v(stay) does not fall through*"
test       decks.latest.never_figure {deck_printed gap.sp latest_never never_us} none

# Worst change
# 3 % first against 1 %, and 4 % last against 1 %.
test_near  decks.change.first          {deck_value change.sp first first_pct} 3.0 1e-6
test_near  decks.change.last           {deck_value change.sp last last_pct}   4.0 1e-6
test_error decks.change.unequal        {deck_value change.sp unequal unequal_pct} "*2 values against 3 references*"
test       decks.change.unequal_figure {deck_printed change.sp unequal unequal_pct} none
test_error decks.change.zero           {deck_value change.sp zero zero_pct}  "*a reference is zero*"
test       decks.change.zero_figure    {deck_printed change.sp zero zero_pct} none
test_error decks.window.outside        {deck_value change.sp outside outside_mean} "*lies outside the run*"
test       decks.window.outside_figure {deck_printed change.sp outside outside_mean} none
test_error decks.window.unpaired       {deck_value change.sp unpaired unpaired_mean} "*do not pair into windows*"
test       decks.window.unpaired_figure {deck_printed change.sp unpaired unpaired_mean} none

# Trim map
# Code 0 off by +0.12 % on the first staircase, code 15 by -0.2 % on the
# last.
test_near  decks.map.code8        {deck_value map.sp first code8}     100.0 1e-6
test_near  decks.map.first        {deck_value map.sp first first_pct} 0.12  1e-6
test_near  decks.map.last         {deck_value map.sp last last_pct}   0.2   1e-6
test_error decks.map.short        {deck_value map.sp short short_pct} "*15 currents where 16*"
test       decks.map.short_figure {deck_printed map.sp short short_pct} none

# Voltage across a switch as its gate rises
# 300 mV first against 50 mV, and 400 mV last against 200 mV; a gate that
# never rises leaves no time.
test_near  decks.across.first        {deck_value across.sp first worst_mv} 300.0 1e-3
test_near  decks.across.first_other  {deck_value across.sp first other_mv}  50.0 1e-3
test_near  decks.across.last         {deck_value across.sp last worst_mv}  400.0 1e-3
test_near  decks.across.last_first   {deck_value across.sp last first_mv}  200.0 1e-3
test_error decks.across.never        {deck_value across.sp never never_mv} "*v(stay) does not rise through*"
test       decks.across.never_figure {deck_printed across.sp never never_mv} none
