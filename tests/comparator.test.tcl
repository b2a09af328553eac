# Offset and kickback measures of measure/comparator.tcl
source [file join $root measure comparator.tcl]

# Periods of 50 ns with PHOS high from 27 to 50 ns and PHL high from 4 to 25 ns.
# TAP ramps from VREF - 6 mV at slope mV per period. DEC settles 10 ns into each
# period from the TAP it tracked at the start of that period, against a trip
# point at VREF + offset.
proc comparator_record {offset args} {
    array set option {periods 30 start -0.006 slope 0.4 kick 0.0 small 0.0 large_period -1 dt 0.1e-9 early {}}
    array set option $args
    set table [dict create time {} v(vdd) {} v(ena) {} v(phos) {} v(phl) {} v(tap) {} v(vref) {} v(dec) {}]
    set stop [expr {$option(periods) * 50e-9}]
    set steps [expr {int(round($stop / $option(dt)))}]
    for {set i 0} {$i <= $steps} {incr i} {
        set t [expr {$i * $option(dt)}]
        set k [expr {int($t / 50e-9)}]
        set within [expr {$t - $k * 50e-9}]
        set phos [expr {$within >= 27e-9 ? 1.8 : 0.0}]
        set phl [expr {$within >= 4e-9 && $within < 25e-9 ? 1.8 : 0.0}]
        set tap [expr {1.2 + $option(start) + 1e-3 * $option(slope) * $t / 50e-9}]
        # a kick that decays in 1 ns after the latch edge of each period
        # or a large one in one period and a small one in the others
        set kick $option(kick)
        if {$option(large_period) >= 0} {
            set kick [expr {$k == $option(large_period) ? $option(kick) : $option(small)}]
        }
        if {$within >= 4e-9} {
            set tap [expr {$tap + $kick * exp(-($within - 4e-9) / 1e-9)}]
        }
        # decision of the period, from TAP at its start
        set tracked [expr {1.2 + $option(start) + 1e-3 * $option(slope) * ($within < 10e-9 ? $k - 1 : $k)}]
        set dec [expr {$tracked < 1.2 + $offset ? 1.8 : 0.0}]
        # an unsettled loop deciding one way for 250 ns after ENA
        if {$option(early) ne "" && $t < 310e-9} {
            set dec $option(early)
        }
        set ena [expr {$t >= 60e-9 ? 1.8 : 0.0}]
        foreach name {time v(vdd) v(ena) v(phos) v(phl) v(tap) v(vref) v(dec)} value [list $t 1.8 $ena $phos $phl $tap 1.2 $dec] {
            dict lappend table $name $value
        }
    }
    return $table
}

check "offset of a centred comparator" {comparator::offset [comparator_record 0.0]} 0.0 0.3
check "positive offset" {comparator::offset [comparator_record 2.0e-3]} 2.0 0.3
check "negative offset" {comparator::offset [comparator_record -2.0e-3]} -2.0 0.3
check_error "decision never changes" {comparator::offset [comparator_record 20e-3]} "*never change*"
check_error "a coarse ramp does not bracket the trip" {comparator::offset [comparator_record 0.0 start -0.020 slope 2.0]} "*do not bracket*"
check "decisions before the loop settles are left out, high" {comparator::offset [comparator_record 2.0e-3 early 0.0]} 2.0 0.3
check "decisions before the loop settles are left out, low" {comparator::offset [comparator_record -2.0e-3 start 0.004 slope -0.4 early 1.8]} -2.0 0.3
check_error "record without ENA" {comparator::offset [dict remove [comparator_record 0.0 periods 4] v(ena)]} "*no column v(ena)*"

# A held-VOUT record: EN rises at 100 ns, TAP starts at the string's level of 1.23 V and
# falls by shift with a 0.6 us time constant, and glitch adds a 1 ns spike of that size at
# at_time. DEC is set 10 ns into each period and PHL falls 25 ns into it.
proc held_record {args} {
    array set option {shift -0.010 glitch 0.0 at_time 2.4e-6 dec 0.0 stop 2.7e-6 dt 0.5e-9 start 0.0}
    array set option $args
    set table [dict create time {} v(vdd) {} v(en) {} v(phl) {} v(dec) {} v(tap) {}]
    set steps [expr {int(round(($option(stop) - $option(start)) / $option(dt)))}]
    for {set i 0} {$i <= $steps} {incr i} {
        set t [expr {$option(start) + $i * $option(dt)}]
        set within [expr {fmod($t, 50e-9)}]
        set en [expr {$t >= 100e-9 ? 1.8 : 0.0}]
        set phl [expr {$within >= 8e-9 && $within < 25e-9 ? 1.8 : 0.0}]
        set dec [expr {$t >= 100e-9 && $within >= 10e-9 ? $option(dec) : 0.0}]
        set tap 1.23
        if {$t > 100e-9} {
            set tap [expr {$tap + $option(shift) * (1 - exp(-($t - 100e-9) / 0.6e-6))}]
        }
        if {abs($t - $option(at_time)) < 0.5e-9} {
            set tap [expr {$tap + $option(glitch)}]
        }
        foreach name {time v(vdd) v(en) v(phl) v(dec) v(tap)} value [list $t 1.8 $en $phl $dec $tap] {
            dict lappend table $name $value
        }
    }
    return $table
}

proc deviation {index args} {
    return [lindex [comparator::tap_deviation [held_record {*}$args] [expr {[dict exists $args dec] && [dict get $args dec] > 0 ? "pump" : "skip"}]] $index]
}

check "no shift reads zero" {deviation 0 shift 0.0} 0.0 0.001
check "settled shift, peak" {deviation 0 shift -0.010} 9.87 0.05
check "settled shift, mean is signed" {deviation 1 shift -0.010} -9.77 0.05
check "upward shift" {deviation 1 shift 0.004} 3.91 0.03
check "glitch after settling" {deviation 0 shift 0.0 glitch 0.003} 3.0 0.05
check "downward glitch" {deviation 0 shift 0.0 glitch -0.004} 4.0 0.05
check "glitch before settling is not read" {deviation 0 shift 0.0 glitch 0.003 at_time 1.5e-6} 0.0 0.001
check "pumping record" {deviation 0 shift -0.003 dec 1.8} 2.96 0.03
check "larger peak when skipping" {dict get [comparator::kickback [held_record shift -0.007] [held_record shift -0.002 dec 1.8]] kickback_mv} 6.91 0.03
check "larger peak when pumping" {dict get [comparator::kickback [held_record shift -0.002] [held_record shift -0.007 dec 1.8]] kickback_mv} 6.91 0.03
check "each record keeps its own peak" {dict get [comparator::kickback [held_record shift -0.002] [held_record shift -0.007 dec 1.8]] kickback_skip_mv} 1.97 0.02
check_error "a pumping decision in the skip record" {comparator::tap_deviation [held_record dec 1.8] skip} "*not held above*"
check_error "a skipped decision in the pump record" {comparator::tap_deviation [held_record] pump} "*not held below*"
check_error "records in the wrong order" {comparator::kickback [held_record dec 1.8] [held_record]} "*not held above*"
check_error "record too short to settle" {comparator::tap_deviation [held_record stop 2.3e-6] skip} "*short of 400 ns*"
check_error "record that misses time zero" {comparator::tap_deviation [held_record start 50e-9] skip} "*not at time zero*"
check_error "record without EN" {comparator::tap_deviation [dict remove [held_record] v(en)] skip} "*no column v(en)*"
check_error "missing record" {window::read_table /nonexistent/kickback_skip.txt} "*no waveform file*"
set garbled [file join [file dirname [info script]] cases kickback_garbled.txt]
check_error "garbled record" {window::read_table $garbled} "*is not a number*"
