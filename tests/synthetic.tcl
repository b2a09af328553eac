# Synthetic whole-macro records with known answers

# A record of periods of 50 ns. CLK rises at 50k ns and falls 25 ns later.
# pattern lists each period's decision (1 pumps). DEC is set 20 ns before the
# falling edge. Each pumping decision gives `per_pump` PHA edges, 2 ns after the
# falling edge and, for the second, 27 ns after it. VOUT steps up by `step` at
# each toggle (by `first_step` at the first one) and falls by `droop` volts per
# second; EN rises at `enable` s. TAP is `ratio` times VOUT, and `tap_shift` lower or
# higher from EN on.
proc synthetic {pattern args} {
    array set option {ratio 0.42856 tap_shift 0.0 start 2.795 step 0.010 first_step {} droop 1e5 per_pump 1 enable 20e-9 idd 60e-6 load 50e-6 supply 1.8 dt 0.25e-9}
    array set option $args
    if {$option(first_step) eq ""} {
        set option(first_step) $option(step)
    }
    set period 50e-9
    set edge 1e-9
    set count [llength $pattern]

    set toggle_times {}
    for {set k 0} {$k < $count} {incr k} {
        if {[lindex $pattern $k]} {
            set fall [expr {$k * $period + 25e-9}]
            lappend toggle_times [expr {$fall + 2e-9}]
            if {$option(per_pump) == 2} {
                lappend toggle_times [expr {$fall + 27e-9}]
            }
        }
    }

    set rows {}
    set stop [expr {$count * $period}]
    set steps [expr {int(round($stop / $option(dt)))}]
    set high $option(supply)
    foreach name {time v(vout) v(vdd) v(clk) v(en) v(xdut.dec) v(xdut.pha) i(vdd) i(vload) v(xdut.tap)} {
        set column($name) {}
    }
    for {set i 0} {$i <= $steps} {incr i} {
        set t [expr {$i * $option(dt)}]
        set k [expr {min(int($t / $period), $count - 1)}]
        set phase [expr {$t - $k * $period}]

        # clock, with 1 ns edges
        if {$phase < $edge} {
            set clock [expr {$high * $phase / $edge}]
        } elseif {$phase < 25e-9} {
            set clock $high
        } elseif {$phase < 25e-9 + $edge} {
            set clock [expr {$high * (1 - ($phase - 25e-9) / $edge)}]
        } else {
            set clock 0.0
        }

        # decision of this period from 5 ns, the last one's before that
        set current [expr {$phase >= 5e-9 ? $k : $k - 1}]
        set decision [expr {$current >= 0 && [lindex $pattern $current] ? $high : 0.0}]

        set edges 0
        set fraction 0.0
        foreach toggle $toggle_times {
            if {$t >= $toggle + $edge} {
                incr edges
            } elseif {$t > $toggle} {
                set fraction [expr {($t - $toggle) / $edge}]
            }
        }
        set level [expr {$edges % 2}]
        set pha [expr {$high * ($level ? 1.0 - $fraction : $fraction)}]

        set moved [expr {$edges + $fraction}]
        set vout [expr {$option(start) + $option(step) * $moved - $option(droop) * $t
            + ($option(first_step) - $option(step)) * min($moved, 1.0)}]
        set enable [expr {$t < $option(enable) ? 0.0 : $high}]

        set tap [expr {$option(ratio) * $vout + ($enable > 0 ? $option(tap_shift) : 0.0)}]

        foreach name {time v(vout) v(vdd) v(clk) v(en) v(xdut.dec) v(xdut.pha) i(vdd) i(vload) v(xdut.tap)} \
            value [list $t $vout $high $clock $enable $decision $pha [expr {-$option(idd)}] $option(load) $tap] {
            lappend column($name) $value
        }
    }
    set table [dict create]
    foreach name {time v(vout) v(vdd) v(clk) v(en) v(xdut.dec) v(xdut.pha) i(vdd) i(vload) v(xdut.tap)} {
        dict set table $name $column($name)
    }
    return $table
}

proc write_table {table path} {
    set handle [open $path w]
    puts $handle [join [dict keys $table] " "]
    set columns [dict values $table]
    set rows [llength [lindex $columns 0]]
    for {set i 0} {$i < $rows} {incr i} {
        set fields {}
        foreach values $columns {
            lappend fields [format %.9e [lindex $values $i]]
        }
        puts $handle [join $fields " "]
    }
    close $handle
}
