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

# TAP against the string's own level, from one record with VOUT held. The level is TAP
# at time zero, before the clock has run. TAP is read from 2 us after EN rises, once it
# has settled, for at least 400 ns. Every decision there must go the way that VOUT was
# held for (expect pump or skip), which DEC shows when PHL falls. Returns the peak and
# the mean deviation in mV, the mean signed (negative where TAP sits low).
proc comparator::tap_deviation {table expect} {
    set times [window::column $table time]
    set level [window::threshold $table]
    set tap [window::column $table v(tap)]
    if {[lindex $times 0] != 0} {
        error "the record starts at [lindex $times 0] s, not at time zero"
    }
    set enabled [window::crossings $times [window::column $table v(en)] $level rise]
    if {[llength $enabled] == 0} {
        error "EN never rises in the record"
    }
    set from [expr {[lindex $enabled 0] + 2e-6}]
    set to [lindex $times end]
    if {$to - $from < 400e-9} {
        error "the record ends [format %.0f [expr {1e9 * ($to - $from)}]] ns after TAP has settled, short of 400 ns"
    }

    set decisions 0
    set pumping 0
    foreach edge [window::crossings $times [window::column $table v(phl)] $level fall] {
        if {$edge > $from} {
            incr decisions
            incr pumping [expr {[window::sample $times [window::column $table v(dec)] $edge] >= $level}]
        }
    }
    if {$decisions < 5} {
        error "the settled record holds $decisions decisions, fewer than five"
    }
    switch -- $expect {
        skip {
            if {$pumping > 0} {
                error "VOUT is not held above the trip point: $pumping of $decisions decisions pump"
            }
        }
        pump {
            if {$pumping < $decisions} {
                error "VOUT is not held below the trip point: [expr {$decisions - $pumping}] of $decisions decisions skip"
            }
        }
        default {
            error "expect must be pump or skip, not '$expect'"
        }
    }

    set string [lindex $tap 0]
    lassign [window::extremes $times $tap $from $to] low high
    set peak [expr {max($high - $string, $string - $low)}]
    set mean [expr {[window::average $times $tap $from $to] - $string}]
    return [list [expr {1000.0 * $peak}] [expr {1000.0 * $mean}]]
}

# Kickback figures from the records with VOUT above and below the trip point, as a dict.
# kickback_mv is the larger peak of the two.
proc comparator::kickback {skip pump} {
    lassign [tap_deviation $skip skip] skip_peak skip_mean
    lassign [tap_deviation $pump pump] pump_peak pump_mean
    return [dict create kickback_mv [expr {max($skip_peak, $pump_peak)}] \
        kickback_skip_mv $skip_peak kickback_pump_mv $pump_peak \
        tap_skip_mv $skip_mean tap_pump_mv $pump_mean]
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
        if {$bench eq "offset"} {
            set table [window::read_table [file join $::env(SIGNOFF_DIR) offset.txt]]
            puts [format "offset_mv = %.6g" [comparator::offset $table]]
        } else {
            set skip [window::read_table [file join $::env(SIGNOFF_DIR) kickback_skip.txt]]
            set pump [window::read_table [file join $::env(SIGNOFF_DIR) kickback_pump.txt]]
            window::print [comparator::kickback $skip $pump]
        }
    } message]} {
        puts stderr "comparator: $message"
        exit 1
    }
}
