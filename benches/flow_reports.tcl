# ---------------------------------------------------------------------------
# flow_reports.tcl               figures read from the flow's reports
# ---------------------------------------------------------------------------

namespace eval flow_reports {}

proc flow_reports::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc flow_reports::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such readable file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Detailed router
# The router's report lists each violation left after its last iteration,
# and is empty when none is left, so the log must also show the router
# finishing with its own count, and the two must agree.
proc flow_reports::router_violations {log report} {
    if {![regexp {\[INFO DRT-0198\] Complete detail routing} $log]} {
        error "the router's log does not show detailed routing completed"
    }
    set counts [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = (\S+)\.} $log]
    if {[llength $counts] == 0} {
        error "the router's log gives no violation count"
    }
    set count [lindex $counts end]
    if {![string is integer -strict $count] || $count < 0} {
        error "the router's last violation count is not a count: $count"
    }
    set listed [regexp -all -line {^\s*violation type:} $report]
    if {$listed != $count} {
        error "the router's report lists $listed violations, its log counts $count"
    }
    return $count
}

# KLayout DRC
# A report database that KLayout did not finish has no closing tag.
proc flow_reports::klayout_violations {database} {
    if {![regexp {<report-database>} $database] || ![regexp {</report-database>\s*$} $database]} {
        error "the KLayout DRC report is not a complete report database"
    }
    if {![regexp {<items>(.*)</items>} $database -> items] && ![regexp {<items/>} $database]} {
        error "the KLayout DRC report has no item list"
    }
    if {![info exists items]} {
        return 0
    }
    return [regexp -all {<item>} $items]
}

# OpenSTA
# The session writes its library's name first, so a report from the other
# corner's view is refused. An unconstrained design reports INF, which is
# refused as not a number.
proc flow_reports::worst_slack {report side library} {
    if {$side ni {max min}} {
        error "side must be max or min, not $side"
    }
    set names [regexp -all -inline -line {^library (\S+)$} $report]
    if {[llength $names] != 2} {
        error "the timing report names no single library"
    }
    if {[lindex $names 1] ne $library} {
        error "the timing report is of [lindex $names 1], not $library"
    }
    if {![regexp -line {^clocks (\d+)$} $report -> clocks] || $clocks < 1} {
        error "the timing report has no clock"
    }
    set slacks [regexp -all -inline -line "^worst slack $side (\\S+)\$" $report]
    if {[llength $slacks] != 2} {
        error "the timing report gives no single worst $side slack"
    }
    set slack [lindex $slacks 1]
    if {![is_number $slack]} {
        error "the worst $side slack is not a number: $slack"
    }
    return $slack
}
