# Waveform measures shared by the whole-macro benches

namespace eval window {}

# Read a table that ngspice's wrdata wrote with wr_singlescale and wr_vecnames.
# Returns a dict of column name to list of numbers. Any short, ragged or
# non-numeric line is an error, never skipped.
proc window::read_table {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "$path holds [llength $lines] lines, too few for a record"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "$path does not start with a time column"
    }
    foreach name $names {
        set columns($name) {}
    }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $number has [llength $fields] fields for [llength $names] columns"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number: '$field' is not a number"
            }
            lappend columns($name) $field
        }
    }

    set table [dict create]
    foreach name $names {
        dict set table $name $columns($name)
    }
    set times [dict get $table time]
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] < [lindex $times [expr {$i - 1}]]} {
            error "$path: time runs backwards at line [expr {$i + 1}]"
        }
    }
    return $table
}

proc window::column {table name} {
    if {![dict exists $table $name]} {
        error "the record has no column $name (it has [dict keys $table])"
    }
    return [dict get $table $name]
}

# Times at which values cross level, by linear interpolation.
# direction is rise, fall or both.
proc window::crossings {times values level direction} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous >= $level && $value < $level}]
        if {($up && $direction ne "fall") || ($down && $direction ne "rise")} {
            set fraction [expr {($level - $previous) / double($value - $previous)}]
            lappend found [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# Value at time t, interpolated between samples.
proc window::sample {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Samples from t0 to t1 with interpolated end points, as two lists.
proc window::slice {times values t0 t1} {
    set slice_times [list $t0]
    set slice_values [list [sample $times $values $t0]]
    foreach time $times value $values {
        if {$time > $t0 && $time < $t1} {
            lappend slice_times $time
            lappend slice_values $value
        }
    }
    lappend slice_times $t1
    lappend slice_values [sample $times $values $t1]
    return [list $slice_times $slice_values]
}

# Time average from t0 to t1 by the trapezoid rule.
proc window::average {times values t0 t1} {
    if {$t1 <= $t0} {
        error "empty averaging window $t0 to $t1"
    }
    lassign [slice $times $values $t0 $t1] slice_times slice_values
    set area 0.0
    for {set i 1} {$i < [llength $slice_times]} {incr i} {
        set dt [expr {[lindex $slice_times $i] - [lindex $slice_times $i-1]}]
        set area [expr {$area + 0.5 * $dt * ([lindex $slice_values $i] + [lindex $slice_values $i-1])}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

proc window::extremes {times values t0 t1} {
    lassign [slice $times $values $t0 $t1] slice_times slice_values
    set sorted [lsort -real $slice_values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# Logic threshold of the record, half the supply column.
proc window::threshold {table} {
    set supply [column $table v(vdd)]
    return [expr {0.5 * [lindex $supply end]}]
}

# Decisions as a list of {time pump}, one at each falling CLK edge, with pump 1
# where DEC was high (the output was low) at that edge.
proc window::decisions {table} {
    set times [column $table time]
    set level [threshold $table]
    set dec [column $table v(xdut.dec)]
    set found {}
    foreach edge [crossings $times [column $table v(clk)] $level fall] {
        lappend found [list $edge [expr {[sample $times $dec $edge] >= $level}]]
    }
    return $found
}

# Pump toggles: every edge of PHA, either way.
proc window::toggles {table} {
    return [crossings [column $table time] [column $table v(xdut.pha)] [threshold $table] both]
}

# The regulated window of a record.
# It starts at a pump toggle after both decision values have been seen among
# the decisions after `after`, and ends at the last toggle of the record, so
# that the mean, ripple and current cover whole pump intervals. A record that
# holds fewer than two pump intervals in that window is an error, because a
# shorter one can read the preset output instead of the regulated one.
proc window::regulated {table after} {
    set toggle_times [toggles $table]
    set decision_list [decisions $table]

    set seen_pump 0
    set seen_skip 0
    set both_at {}
    foreach decision $decision_list {
        lassign $decision time pump
        if {$time <= $after} {
            continue
        }
        if {$pump} {
            set seen_pump 1
        } else {
            set seen_skip 1
        }
        if {$seen_pump && $seen_skip} {
            set both_at $time
            break
        }
    }
    if {$both_at eq ""} {
        error "no pumping and skipped decision both after [format %.3g $after] s, so the record never regulates"
    }

    set inside {}
    foreach time $toggle_times {
        if {$time > $both_at} {
            lappend inside $time
        }
    }
    set intervals [expr {[llength $inside] - 1}]
    if {$intervals < 2} {
        error "the regulated window holds [expr {max($intervals, 0)}] pump intervals, fewer than two"
    }
    set start [lindex $inside 0]
    set end [lindex $inside end]

    set counted 0
    set pumping 0
    foreach decision $decision_list {
        lassign $decision time pump
        if {$time > $start && $time <= $end} {
            incr counted
            incr pumping $pump
        }
    }
    return [dict create start $start end $end intervals $intervals \
        toggles $intervals decisions $counted pumping $pumping]
}

# Figures of a regulated window, as a dict.
proc window::figures {table window} {
    set times [column $table time]
    set start [dict get $window start]
    set end [dict get $window end]
    set vout [column $table v(vout)]

    set mean [average $times $vout $start $end]
    lassign [extremes $times $vout $start $end] low high
    set supply [average $times [column $table v(vdd)] $start $end]
    # Supply and load currents are recorded as the currents of their sources,
    # which are negative where the source delivers.
    set idd [expr {-[average $times [column $table i(vdd)] $start $end]}]
    set load [average $times [column $table i(vload)] $start $end]

    set decisions [dict get $window decisions]
    set pumping [dict get $window pumping]
    set toggles [dict get $window toggles]
    dict set result vout_mean $mean
    dict set result ripple_mv [expr {1000.0 * ($high - $low)}]
    dict set result pump_duty_pct [expr {100.0 * $toggles / $decisions}]
    if {$pumping > 0} {
        dict set result toggles_per_pump [expr {double($toggles) / $pumping}]
    }
    dict set result idd_ua [expr {1e6 * $idd}]
    if {$idd > 0 && $load > 0} {
        dict set result efficiency_pct [expr {100.0 * $mean * $load / ($supply * $idd)}]
    }
    dict set result window_us [expr {1e6 * ($end - $start)}]
    dict set result pump_intervals [dict get $window intervals]
    return $result
}

# TAP's mean over a window less the string's own level at VOUT's mean, in mV. The
# string's ratio is TAP over VOUT at time zero, before the clock has run.
proc window::tap_shift {table window} {
    set times [column $table time]
    set vout [column $table v(vout)]
    set tap [column $table v(xdut.tap)]
    if {[lindex $times 0] != 0} {
        error "the record starts at [lindex $times 0] s, not at time zero"
    }
    set ratio [expr {[lindex $tap 0] / double([lindex $vout 0])}]
    set start [dict get $window start]
    set end [dict get $window end]
    set mean_tap [average $times $tap $start $end]
    set mean_vout [average $times $vout $start $end]
    return [expr {1000.0 * ($mean_tap - $ratio * $mean_vout)}]
}

# Start-up time from EN at 50% to the last entry of VOUT into +-share of mean.
# Returns seconds. VOUT must lie inside the band at the end of the record.
proc window::settling {table mean share} {
    set times [column $table time]
    set vout [column $table v(vout)]
    set enable [enabled $table]
    set low [expr {$mean * (1.0 - $share)}]
    set high [expr {$mean * (1.0 + $share)}]
    if {[lindex $vout end] < $low || [lindex $vout end] > $high} {
        error "VOUT ends outside the band around [format %.4f $mean] V"
    }
    # Walk back to the last sample outside the band, then interpolate the entry.
    for {set i [expr {[llength $vout] - 1}]} {$i >= 0} {incr i -1} {
        set value [lindex $vout $i]
        if {$value < $low || $value > $high} {
            break
        }
    }
    if {$i < 0} {
        error "VOUT never leaves the band, so the record shows no start-up"
    }
    set edge [expr {[lindex $vout $i] < $low ? $low : $high}]
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $vout $i]
    set v1 [lindex $vout $i+1]
    set entry [expr {$t0 + ($edge - $v0) / double($v1 - $v0) * ($t1 - $t0)}]
    return [expr {$entry - $enable}]
}

proc window::print {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# Time at which EN last rises in the record.
proc window::enabled {table} {
    set enable [crossings [column $table time] [column $table v(en)] [threshold $table] rise]
    if {[llength $enable] == 0} {
        error "EN never rises in the record"
    }
    return [lindex $enable end]
}

# The regulated window of a record from enable. It must begin after the
# start-up limit, 5 us after EN rises, so that a start that has not settled by
# then cannot pull the final mean, and so the band, towards itself.
proc window::after_startup {table} {
    set window [regulated $table [expr {[enabled $table] + 5e-6}]]
    if {[dict get $window pumping] == [dict get $window decisions]} {
        error "every decision in the final window pumps, so the record does not end in regulation"
    }
    return $window
}
