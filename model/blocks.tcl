# Model parameters from block runs at one corner
source [file join [file dirname [info script]] .. measure window.tcl]
source [file join [file dirname [info script]] .. measure comparator.tcl]

namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Held output levels of the pump run. 2.2 V only serves the start-up.
    variable levels {2.2 2.6 2.7 2.8 2.9 3.0}
    # the charge of a toggle starts to move after this time from the PHA edge
    variable guard 5e-9
    # quiet stretch before each toggle, for the idle currents and the droop
    variable quiet 100e-9
}

# A finite number as ngspice prints it; Tcl alone would take nan and inf.
proc blocks::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Lines of the form "name = number" in a log, as a dict. A name printed twice
# keeps its last value, and a value that is not a number is an error.
proc blocks::printed {text} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![number $value]} {
                error "'$name' is printed as '$value', which is not a number"
            }
            dict set found $name $value
        }
    }
    return $found
}

proc blocks::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name in the run's output"
    }
    return [dict get $figures $name]
}

# Divider ratios from the divider run's log: for each code, "code = N"
# followed by tap_v, vout_v and divider_a. Returns a dict with ratio (a list
# of 16) and r_divider, the string's resistance at code 8.
proc blocks::divider {text} {
    set ratios [dict create]
    set code {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*code\s*=\s*(\S+)\s*$} $line -> value]} {
            if {![string is integer -strict $value] || $value < 0 || $value > 15} {
                error "divider run: code '$value' is not 0 to 15"
            }
            set code $value
            set current [dict create]
            continue
        }
        if {[regexp {^\s*(tap_v|vout_v|divider_a)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$code eq ""} {
                error "divider run: $name before any code"
            }
            if {![number $value]} {
                error "divider run: $name '$value' is not a number"
            }
            dict set current $name $value
            if {[dict size $current] == 3} {
                if {[dict exists $ratios $code]} {
                    error "divider run: code $code printed twice"
                }
                set vout [dict get $current vout_v]
                if {$vout <= 0} {
                    error "divider run: the held output at code $code is $vout V"
                }
                dict set ratios $code [list [expr {[dict get $current tap_v] / $vout}] \
                    [expr {$vout / [dict get $current divider_a]}]]
                set code {}
            }
        }
    }
    set ratio {}
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $ratios $code]} {
            error "divider run: no ratio for code $code"
        }
        lappend ratio [lindex [dict get $ratios $code] 0]
    }
    # Every higher code takes a higher tap, so the ratio must rise with the code.
    for {set code 1} {$code < 16} {incr code} {
        if {[lindex $ratio $code] <= [lindex $ratio $code-1]} {
            error "divider run: the ratio does not rise from code [expr {$code - 1}] to $code"
        }
    }
    return [dict create ratio $ratio r_divider [lindex [dict get $ratios 8] 1]]
}

# Integral of a column from t0 to t1, trapezoid rule.
proc blocks::integral {times values t0 t1} {
    return [expr {[window::average $times $values $t0 $t1] * ($t1 - $t0)}]
}

# Slope of a least-squares line through the samples from t0 to t1.
proc blocks::slope {times values t0 t1} {
    lassign [window::slice $times $values $t0 $t1] xs ys
    set n [llength $xs]
    if {$n < 3} {
        error "fewer than three samples from $t0 to $t1"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set x [expr {$x - $t0}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    return [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
}

# Charge and supply charge per toggle of one held doubler. The span runs
# from just before the second toggle to just before the last, so it holds
# whole intervals and leaves out the first toggle from the preset. The
# currents of the quiet stretches before each toggle are taken out as idle
# currents, which the model applies as a load of their own.
proc blocks::held {table out_column supply_column} {
    variable guard
    variable quiet
    set times [window::column $table time]
    set out [window::column $table $out_column]
    set supply [window::column $table $supply_column]
    set toggles [blocks::toggles $table]
    set count [llength $toggles]
    if {$count < 4} {
        error "the pump run holds $count toggles, fewer than four"
    }
    set bounds [lmap t [lrange $toggles 1 end] {expr {$t - $guard}}]
    set start [lindex $bounds 0]
    set end [lindex $bounds end]
    set number [expr {[llength $bounds] - 1}]

    set idle_out 0.0
    set idle_supply 0.0
    foreach bound $bounds {
        set idle_out [expr {$idle_out + [window::average $times $out [expr {$bound - $quiet}] $bound]}]
        set idle_supply [expr {$idle_supply - [window::average $times $supply [expr {$bound - $quiet}] $bound]}]
    }
    set idle_out [expr {$idle_out / [llength $bounds]}]
    set idle_supply [expr {$idle_supply / [llength $bounds]}]

    set span [expr {$end - $start}]
    set charge [expr {([integral $times $out $start $end] - $idle_out * $span) / $number}]
    set supply_charge [expr {(-[integral $times $supply $start $end] - $idle_supply * $span) / $number}]
    return [dict create charge $charge supply $supply_charge idle_out $idle_out idle_supply $idle_supply toggles $number]
}

# Capacitance on a free output sunk by load amperes, from its droop in the
# quiet stretches, and the step that each toggle gives it.
proc blocks::free {table column load} {
    variable guard
    variable quiet
    set times [window::column $table time]
    set vout [window::column $table $column]
    set toggles [blocks::toggles $table]
    set bounds [lmap t [lrange $toggles 1 end] {expr {$t - $guard}}]
    set slopes {}
    foreach bound $bounds {
        lappend slopes [slope $times $vout [expr {$bound - $quiet}] $bound]
    }
    set droop [expr {-([tcl::mathop::+ {*}$slopes]) / [llength $slopes]}]
    if {$droop <= 0} {
        error "the free output does not droop between toggles"
    }
    # step of each toggle, with the droop over the same time added back
    set steps {}
    foreach bound [lrange $bounds 0 end-1] {
        set after [expr {$bound + $guard + 45e-9}]
        set rise [expr {[window::sample $times $vout $after] - [window::sample $times $vout $bound]}]
        lappend steps [expr {$rise + $droop * ($after - $bound)}]
    }
    return [dict create capacitance [expr {$load / $droop}] \
        step [expr {[tcl::mathop::+ {*}$steps] / [llength $steps]}] \
        level [window::average $times $vout [lindex $bounds 0] [lindex $bounds end]]]
}

proc blocks::toggles {table} {
    return [window::crossings [window::column $table time] [window::column $table v(pha)] [window::threshold $table] both]
}

# The pump table from the pump run's record: one row a held level with its
# charge and supply charge per toggle, the output's idle current at 2.80 V and
# the capacitance between toggles.
proc blocks::pump {table levels} {
    set rows {}
    set index 0
    foreach level $levels {
        set held [held $table i(vhold$index) i(vsup$index)]
        if {[dict get $held charge] <= 0} {
            error "the pump delivers no charge into $level V"
        }
        lappend rows [list $level [dict get $held charge] [dict get $held supply]]
        if {abs($level - 2.8) < 1e-9} {
            set at_nominal $held
        }
        incr index
    }
    if {![info exists at_nominal]} {
        error "the pump run holds no level at 2.80 V"
    }
    # The idle current that the doubler draws from VOUT is a load; it is
    # negative when the held source delivers it.
    set leak [expr {-[dict get $at_nominal idle_out]}]
    set free [free $table v(outf) [expr {50e-6 + $leak}]]
    return [dict create rows $rows i_leak $leak capacitance [dict get $free capacitance] \
        step [dict get $free step] free_level [dict get $free level] \
        idle_supply [dict get $at_nominal idle_supply]]
}

# The pump deck: one doubler a held level and one free output, all on the same
# phases. The levels are typed out here so that the table has one list.
proc blocks::pump_deck {levels} {
    set lines {}
    lappend lines {* pump charge per toggle into held outputs, and the output capacitance between toggles}
    lappend lines {.include cells/sugar_lift.spice}
    lappend lines {}
    lappend lines {vdd vdd 0 {vdd}}
    lappend lines {}
    lappend lines {* A toggle every fourth period from 50 ns, through matched buffers and the phase generator's}
    lappend lines {* final and2_4, as in the pump bench. The first toggle from the preset is not measured.}
    set high {}
    set low {}
    set level 0
    foreach time {50 250 450 650 850 1050 1250 1450} {
        set next [expr {1 - $level}]
        append high " ${time}n [expr {$level ? {{vdd}} : 0}] {${time}n+0.2n} [expr {$next ? {{vdd}} : 0}]"
        append low " ${time}n [expr {$level ? 0 : {{vdd}}}] {${time}n+0.2n} [expr {$next ? 0 : {{vdd}}}]"
        set level $next
    }
    lappend lines "vpat pattern 0 pwl(0 0$high)"
    lappend lines "vpatn patternn 0 pwl(0 {vdd}$low)"
    lappend lines {xbuf pattern 0 0 vdd vdd pat_x sky130_fd_sc_hd__buf_2}
    lappend lines {xbufn patternn 0 0 vdd vdd pat_xn sky130_fd_sc_hd__buf_2}
    lappend lines {xpha pat_x vdd 0 0 vdd vdd pha sky130_fd_sc_hd__and2_4}
    lappend lines {xphb pat_xn vdd 0 0 vdd vdd phb sky130_fd_sc_hd__and2_4}
    lappend lines {}
    lappend lines {* Each held doubler has its own supply, and an ideal source holds its output. The pump}
    lappend lines {* nodes start where a running pump leaves them, side B transferring.}
    set saved {}
    set index 0
    foreach level $levels {
        lappend lines "vsup$index sup$index 0 {vdd}"
        lappend lines "vhold$index out$index 0 $level"
        lappend lines "xheld$index sup$index 0 out$index pha phb doubler"
        lappend lines [pump_start xheld$index $level]
        append saved " i(vhold$index) i(vsup$index)"
        incr index
    }
    lappend lines {}
    lappend lines {* A 50 uA sink roughly balances a toggle every fourth period, and the droop between toggles}
    lappend lines {* gives the capacitance on VOUT with one flying capacitor attached. The divider's 0.43 pF}
    lappend lines {* on VOUT is left out, under 0.1% of the total.}
    lappend lines {vsupf supf 0 {vdd}}
    lappend lines {xfree supf 0 outf pha phb doubler}
    lappend lines {ifree outf 0 50u}
    lappend lines "[pump_start xfree 2.8] v(outf)=2.8"
    lappend lines {}
    lappend lines {.tran 0.1n 1640n}
    lappend lines {.control}
    lappend lines "save v(vdd) v(pha) v(outf)$saved"
    lappend lines {run}
    lappend lines {set wr_singlescale}
    lappend lines {set wr_vecnames}
    lappend lines "wrdata pump.txt v(vdd) v(pha) v(outf)$saved"
    lappend lines {.endc}
    lappend lines {.end}
    return [join $lines "\n"]
}

proc blocks::pump_start {instance level} {
    set nodes [list flya {{vdd}} flyb $level well $level sela $level selb $level gatea $level \
        gateb "{$level-0.875*vdd}" kicka {{vdd}} kickb {{1.86*vdd}}]
    set line ".ic"
    foreach {node value} $nodes {
        append line " v($instance.$node)=$value"
    }
    return $line
}

# Trip point of the clocked core on the divider, in volts at VOUT: halfway
# between the output at the last latch that found it high and at the first
# latch that found it low, on a falling output after `from` seconds. A
# latch's decision is DEC high at any time within 15 ns of its PHL rise, or
# up to the end of a record that stopped on it.
proc blocks::trip {table from} {
    set times [window::column $table time]
    set level [window::threshold $table]
    set vout [window::column $table v(vout)]
    set dec [window::column $table v(dec)]
    set end [lindex $times end]
    set last_high {}
    set first_low {}
    foreach latch [window::crossings $times [window::column $table v(phl)] $level rise] {
        if {$latch <= $from} {
            continue
        }
        set until [expr {min($latch + 15e-9, $end)}]
        lassign [window::extremes $times $dec $latch $until] low high
        set output [window::sample $times $vout $latch]
        if {$high >= $level} {
            set first_low $output
            break
        }
        set last_high $output
    }
    if {$first_low eq ""} {
        error "no latch after [format %.3g $from] s finds the output low"
    }
    if {$last_high eq ""} {
        error "the first latch after [format %.3g $from] s already finds the output low"
    }
    if {$first_low >= $last_high} {
        error "the output rose between the last high and the first low decision"
    }
    return [expr {0.5 * ($last_high + $first_low)}]
}
