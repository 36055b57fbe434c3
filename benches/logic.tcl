# ---------------------------------------------------------------------------
# logic.tcl                      self-checking sequencer bench in Icarus
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches icarus.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

if {[catch {
    set setup [icarus::options $argv $root]
    set text [icarus::simulate $setup [file join $root benches opastim_seq_tb.sv] \
        opastim_seq_tb logic]
    set failures [icarus::failures $text]
} message]} {
    fail $message
}

# The listed failures go to stderr, away from the figures
foreach line [regexp -all -inline -line {^FAIL .*$} $text] {
    puts stderr $line
}
puts "failures = $failures"
