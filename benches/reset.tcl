# ---------------------------------------------------------------------------
# reset.tcl                      sequencer reset test from unknown state
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches icarus.tcl]

proc fail {message} {
    puts stderr "reset: $message"
    exit 1
}

if {[catch {
    set setup [icarus::options $argv $root]
    set text [icarus::simulate $setup [file join $root benches opastim_seq_reset.sv] \
        opastim_seq_reset reset]
    set unknowns [icarus::unknowns $text]
} message]} {
    fail $message
}

foreach line [regexp -all -inline -line {^UNKNOWN .*$} $text] {
    puts stderr $line
}
puts "unknowns = $unknowns"
