# Comparator figures from the offset and kickback records
#   tclsh measure/comparator.tcl offset|kickback
source [file join [file dirname [info script]] window.tcl]

namespace eval comparator {}

# Input-referred trip point from a slow ramp on TAP, in mV.
# Each period is read at the end of its offset phase (PHOS falling), where
# TAP - VREF is what the comparator tracks, and its decision is DEC at the
# next PHOS rise. The first change of decision after the loop has run eight
# phases gives the trip, halfway between the two readings around it.
proc comparator::offset {table} {
    set times [window::column $table time]
    set level [window::threshold $table]
    set phos [window::column $table v(phos)]
    set tap [window::column $table v(tap)]
    set vref [window::column $table v(vref)]
    set dec [window::column $table v(dec)]
    set falls [window::crossings $times $phos $level fall]
    set rises [window::crossings $times $phos $level rise]

    set readings {}
    foreach fall [lrange $falls 8 end] {
        set next {}
        foreach rise $rises {
            if {$rise > $fall} {
                set next $rise
                break
            }
        }
        if {$next eq ""} {
            break
        }
        set read [expr {$fall - 0.5e-9}]
        set difference [expr {[window::sample $times $tap $read] - [window::sample $times $vref $read]}]
        set decision [expr {[window::sample $times $dec $next] >= $level}]
        lappend readings [list $difference $decision]
    }
    if {[llength $readings] < 2} {
        error "the record holds [llength $readings] decisions after the loop has settled"
    }
    set previous [lindex $readings 0]
    foreach reading [lrange $readings 1 end] {
        if {[lindex $reading 1] != [lindex $previous 1]} {
            return [expr {500.0 * ([lindex $previous 0] + [lindex $reading 0])}]
        }
        set previous $reading
    }
    error "the decision never changes over the ramp"
}

# Largest deviation of TAP from its value just before each PHOS or PHL edge,
# over the edges of the last four periods, in mV.
proc comparator::kickback {table} {
    set times [window::column $table time]
    set level [window::threshold $table]
    set tap [window::column $table v(tap)]
    set edges [lsort -real [concat \
        [window::crossings $times [window::column $table v(phos)] $level both] \
        [window::crossings $times [window::column $table v(phl)] $level both]]]
    if {[llength $edges] < 17} {
        error "the record holds [llength $edges] phase edges, fewer than four periods"
    }
    set edges [lrange $edges end-16 end]
    set worst 0.0
    for {set i 0} {$i < 16} {incr i} {
        set edge [lindex $edges $i]
        set reference [window::sample $times $tap [expr {$edge - 0.1e-9}]]
        lassign [window::extremes $times $tap $edge [lindex $edges $i+1]] low high
        set worst [expr {max($worst, $high - $reference, $reference - $low)}]
    }
    return [expr {1000.0 * $worst}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set bench [lindex $argv 0]
        if {[llength $argv] != 1 || $bench ni {offset kickback}} {
            error "usage: tclsh measure/comparator.tcl offset|kickback"
        }
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "SIGNOFF_DIR is not set"
        }
        set table [window::read_table [file join $::env(SIGNOFF_DIR) $bench.txt]]
        puts [format "%s_mv = %.6g" $bench [comparator::$bench $table]]
    } message]} {
        puts stderr "comparator: $message"
        exit 1
    }
}
