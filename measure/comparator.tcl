# Comparator figures from the offset and kickback records
#   tclsh measure/comparator.tcl offset|kickback
source [file join [file dirname [info script]] window.tcl]

namespace eval comparator {}

# Input-referred trip point, in mV, from decisions on a moving TAP (a slow
# ramp or a search). Each period is read as the mean of TAP - VREF over the
# last nanosecond before its offset phase ends (PHOS falling), which is what
# the comparator then tracks, clear of the switches' edges, and its decision
# is DEC 20 ns later, once the latch phase has written it. Periods count from
# the third PHOS fall after ENA rises, once the loop has run. The trip is
# halfway between the highest reading that found TAP low and the lowest that
# found it high.
proc comparator::offset {table} {
    set times [window::column $table time]
    set level [window::threshold $table]
    set phos [window::column $table v(phos)]
    set tap [window::column $table v(tap)]
    set vref [window::column $table v(vref)]
    set dec [window::column $table v(dec)]
    set enabled [window::crossings $times [window::column $table v(ena)] $level rise]
    if {[llength $enabled] == 0} {
        error "ENA never rises in the record"
    }
    set falls {}
    foreach fall [window::crossings $times $phos $level fall] {
        if {$fall > [lindex $enabled 0]} {
            lappend falls $fall
        }
    }

    # Only decisions from 250 ns after ENA count, once the offset loop has settled from its
    # clear (its common mode takes 140 to 250 ns at the corners), because an earlier decision
    # follows the loop and not the trip point.
    set first [expr {[lindex $enabled 0] + 250e-9}]
    set low {}
    set high {}
    foreach fall $falls {
        if {$fall < $first} {
            continue
        }
        set next [expr {$fall + 20e-9}]
        if {$next > [lindex $times end]} {
            break
        }
        set from [expr {$fall - 1.5e-9}]
        set to [expr {$fall - 0.5e-9}]
        set difference [expr {[window::average $times $tap $from $to] - [window::average $times $vref $from $to]}]
        # DEC high means TAP was found below the trip point
        if {[window::sample $times $dec $next] >= $level} {
            lappend low $difference
        } else {
            lappend high $difference
        }
    }
    if {[llength $low] == 0 || [llength $high] == 0} {
        error "the decisions never change over the record"
    }
    set highest_low [lindex [lsort -real $low] end]
    set lowest_high [lindex [lsort -real $high] 0]
    # A reading may fall on the wrong side of its neighbour by a fraction of a
    # millivolt, since the latch keeps some memory of its last decision, so the
    # two must only lie within 0.5 mV of each other, in either order.
    if {abs($lowest_high - $highest_low) > 0.5e-3} {
        error "the readings do not bracket one trip point ([format %.2f [expr {1e3 * $highest_low}]] mV low, [format %.2f [expr {1e3 * $lowest_high}]] mV high)"
    }
    return [expr {500.0 * ($highest_low + $lowest_high)}]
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
