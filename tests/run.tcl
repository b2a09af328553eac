# Tests of the project's own measurement and trim code
#   tclsh tests/run.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure record.tcl]
source [file join $root trim procedure.tcl]

set passed 0
set failed 0
set misses {}

proc check {name script expected {tolerance 0}} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        puts "FAIL $name: $result"
        incr failed
        return
    }
    if {$tolerance > 0} {
        set good [expr {abs($result - $expected) <= $tolerance}]
    } else {
        set good [expr {$result eq $expected}]
    }
    if {$good} {
        incr passed
    } else {
        puts "FAIL $name: got $result, expected $expected"
        incr failed
    }
}

proc check_error {name script pattern} {
    global passed failed
    if {![catch {uplevel 1 $script} result]} {
        puts "FAIL $name: no error, got $result"
        incr failed
    } elseif {![string match $pattern $result]} {
        puts "FAIL $name: error '$result' does not match '$pattern'"
        incr failed
    } else {
        incr passed
    }
}

foreach file [lsort [glob [file join $here *.test.tcl]]] {
    source $file
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
