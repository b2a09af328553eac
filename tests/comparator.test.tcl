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

check "no kick reads the ramp only" {comparator::kickback [comparator_record 0.0 slope 0.0]} 0.0 0.01
check "upward kick" {comparator::kickback [comparator_record 0.0 slope 0.0 kick 3e-3]} 3.0 0.05
check "downward kick" {comparator::kickback [comparator_record 0.0 slope 0.0 kick -4e-3]} 4.0 0.05
check "large kick first, then small ones" {comparator::kickback [comparator_record 0.0 slope 0.0 kick 5e-3 small 1e-3 large_period 26]} 5.0 0.05
check "small kicks first, then a large one" {comparator::kickback [comparator_record 0.0 slope 0.0 kick 5e-3 small 1e-3 large_period 29]} 5.0 0.05
check "a kick before the last four periods is not read" {comparator::kickback [comparator_record 0.0 slope 0.0 kick 5e-3 small 1e-3 large_period 20]} 1.0 0.05
check_error "too few edges" {comparator::kickback [comparator_record 0.0 periods 3]} "*fewer than four periods*"
check_error "record without PHL" {comparator::kickback [dict remove [comparator_record 0.0 periods 3] v(phl)]} "*no column v(phl)*"
