# Settling of the offset loop within its phase, from the osloop record
#   tclsh measure/settle.tcl
source [file join [file dirname [info script]] window.tcl]

namespace eval settle {}

# Offset phases of the record as a list of {start end}, at half the supply.
proc settle::phases {table} {
    set times [window::column $table time]
    set phos [window::column $table v(phos)]
    set level [window::threshold $table]
    set rises [window::crossings $times $phos $level rise]
    set falls [window::crossings $times $phos $level fall]
    set found {}
    foreach rise $rises {
        foreach fall $falls {
            if {$fall > $rise} {
                lappend found [list $rise $fall]
                break
            }
        }
    }
    return $found
}

# Settling figures after the correction step.
# The final value is the held correction at the end of the last offset phase,
# at least eight phases after the step. The margin is the first phase's length
# less the last entry of the correction into 1% of the step around that final
# value. Where the first phase ends outside the band, the time still needed is
# counted through the later phases and the margin is its negative, so a loop
# that holds short of its final value never reads a positive margin.
proc settle::figures {table} {
    set times [window::column $table time]
    set held [window::column $table held]
    set step [window::column $table v(step)]

    set largest 0.0
    foreach value $step {
        set largest [expr {max($largest, abs($value))}]
    }
    if {$largest == 0.0} {
        error "the record holds no correction step"
    }
    set stepped {}
    foreach time $times value $step {
        if {abs($value) >= 0.5 * $largest} {
            set stepped $time
            break
        }
    }

    set before {}
    set after {}
    foreach phase [phases $table] {
        lassign $phase start end
        if {$end <= $stepped} {
            set before $phase
        } elseif {$start >= $stepped} {
            lappend after $phase
        }
    }
    if {$before eq ""} {
        error "no offset phase ends before the step"
    }
    if {[llength $after] < 9} {
        error "[llength $after] offset phases follow the step, fewer than nine"
    }
    set initial [window::sample $times $held [lindex $before 1]]
    set final [window::sample $times $held [lindex $after end 1]]
    set band [expr {0.01 * abs($final - $initial)}]
    if {$band == 0.0} {
        error "the held correction does not move after the step"
    }

    # Phase time spent outside the band, from the first phase on.
    set first_length [expr {[lindex $after 0 1] - [lindex $after 0 0]}]
    set elapsed 0.0
    set needed {}
    foreach phase $after {
        lassign $phase start end
        lassign [window::slice $times $held $start $end] phase_times phase_values
        set last_out -1
        for {set i 0} {$i < [llength $phase_times]} {incr i} {
            if {abs([lindex $phase_values $i] - $final) > $band} {
                set last_out $i
            }
        }
        if {$last_out < 0} {
            set needed $elapsed
            break
        }
        if {$last_out < [llength $phase_times] - 1} {
            # entry between the last sample outside and the next one
            set t0 [lindex $phase_times $last_out]
            set t1 [lindex $phase_times $last_out+1]
            set d0 [expr {abs([lindex $phase_values $last_out] - $final)}]
            set d1 [expr {abs([lindex $phase_values $last_out+1] - $final)}]
            set entry [expr {$t0 + ($d0 - $band) / ($d0 - $d1) * ($t1 - $t0)}]
            set needed [expr {$elapsed + $entry - $start}]
            break
        }
        set elapsed [expr {$elapsed + $end - $start}]
    }
    if {$needed eq ""} {
        set needed $elapsed
    }
    return [dict create settle_margin_ns [expr {1e9 * ($first_length - $needed)}] \
        offset_phase_ns [expr {1e9 * $first_length}] \
        held_step_mv [expr {1000.0 * ($final - $initial)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "SIGNOFF_DIR is not set"
        }
        window::print [settle::figures [window::read_table [file join $::env(SIGNOFF_DIR) settle.txt]]]
    } message]} {
        puts stderr "settle: $message"
        exit 1
    }
}
