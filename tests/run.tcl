# ---------------------------------------------------------------------------
# run.tcl                        runs every Tcl test file
# ---------------------------------------------------------------------------

set tests [file dirname [file normalize [info script]]]
set root  [file dirname $tests]
set passed 0
set failed 0

proc record {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# Checks
# Each test file runs in its own interpreter and calls these three. The
# script of a test is evaluated there, under catch, so an error in one test
# is that test's failure and the file goes on.
proc check_result {interp name script expected} {
    if {[catch {$interp eval $script} result]} {
        record $name 0 "raised: $result"
    } else {
        record $name [expr {$result eq $expected}] "got '$result', expected '$expected'"
    }
}

proc check_near {interp name script expected tolerance} {
    if {[catch {$interp eval $script} result]} {
        record $name 0 "raised: $result"
    } elseif {![string is double -strict $result]} {
        record $name 0 "got '$result', not a number"
    } else {
        record $name [expr {abs($result - $expected) <= $tolerance}] \
            "got $result, expected $expected within $tolerance"
    }
}

proc check_error {interp name script pattern} {
    if {[catch {$interp eval $script} result]} {
        record $name [string match $pattern $result] \
            "raised '$result', expected a message matching '$pattern'"
    } else {
        record $name 0 "returned '$result' where an error was expected"
    }
}

# Test files
set files [lsort [glob -nocomplain -directory $tests test_*.tcl]]
if {[llength $files] == 0} {
    record "test files" 0 "none found in $tests"
}

foreach file $files {
    set interp [interp create]
    $interp eval [list set root $root]
    $interp eval [list set cases [file join $tests cases]]
    foreach {command target} {test check_result test_near check_near test_error check_error} {
        interp alias $interp $command {} $target $interp
    }
    if {[catch {$interp eval [list source $file]} message]} {
        record [file tail $file] 0 "stopped: $message"
    }
    interp delete $interp
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
