# Block-run measures of the model's parameters
source [file join $root model blocks.tcl]
source [file join $root model parameters.tcl]

# divider run logs
proc divider_log {codes args} {
    array set option {garble -1 low -1}
    array set option $args
    set lines {"Circuit: divider ratio at every code"}
    foreach code $codes {
        set tap [expr {2.8 * 1.2 / (2.8 - 0.018 * ($code - 8))}]
        if {$code == $option(low)} {
            set tap [expr {2.8 * 1.2 / (2.8 - 0.018 * ($code - 9)) - 1e-4}]
        }
        lappend lines "code = $code" [format "tap_v = %.10e" $tap] "vout_v = 2.8000000000e+00" \
            [format "divider_a = %.10e" [expr {$code == 8 ? 2.0e-6 : 2.1e-6}]]
        if {$code == $option(garble)} {
            lset lines end-2 "tap_v = 1.2O0e+00"
        }
    }
    return [join $lines "\n"]
}
set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set divider [blocks::divider [divider_log $codes]]
check "ratio at code 8" {lindex [dict get $divider ratio] 8} [expr {1.2 / 2.8}] 1e-9
check "ratio at code 10" {lindex [dict get $divider ratio] 10} [expr {1.2 / 2.764}] 1e-9
check "string resistance from code 8" {dict get $divider r_divider} 1.4e6 1
check_error "code missing" {blocks::divider [divider_log [lsearch -all -inline -not $codes 11]]} "*no ratio for code 11*"
check_error "garbled tap" {blocks::divider [divider_log $codes garble 5]} "*not a number*"
check_error "ratio falling with the code" {blocks::divider [divider_log $codes low 9]} "*does not rise from code 8 to 9*"
check_error "empty log" {blocks::divider ""} "*no ratio for code 0*"

# printed figures
check "printed figure" {blocks::figure [blocks::printed "x\nnoise_mv = 0.2607\n"] noise_mv} 0.2607
check_error "garbled figure" {blocks::printed "noise_mv = nan"} "*not a number*"
check_error "missing figure" {blocks::figure [blocks::printed "noise_total_mv = 0.5"] noise_mv} "*no figure noise_mv*"

# Pump record: toggles every 200 ns from 50 ns. Each held output takes a
# triangle of charge after each toggle and an idle current between them, the
# supply twice the charge and its own idle current. The free output droops at
# (50 uA + the idle draw) / C and steps by `step` 2 ns after each toggle.
proc pump_record {levels charges args} {
    array set option {idle_out -2e-9 idle_supply 5e-9 capacitance 723e-12 step 0.012 toggles 8}
    array set option $args
    set toggles {}
    for {set k 0} {$k < $option(toggles)} {incr k} {
        lappend toggles [expr {50e-9 + 200e-9 * $k}]
    }
    set droop [expr {(50e-6 - $option(idle_out)) / $option(capacitance)}]
    set table [dict create]
    set names {time v(vdd) v(pha) v(outf)}
    for {set index 0} {$index < [llength $levels]} {incr index} {
        lappend names i(vhold$index) i(vsup$index)
    }
    foreach name $names {
        set column($name) {}
    }
    set dt 0.5e-9
    for {set i 0} {$i <= 3280} {incr i} {
        set t [expr {$i * $dt}]
        set phase 0
        set out 2.8
        set pulse 0.0
        foreach toggle $toggles {
            if {$t >= $toggle + 0.1e-9} {
                set phase [expr {1 - $phase}]
            }
            # 4 ns triangle from 1 ns after the toggle, unit area
            set x [expr {$t - $toggle - 1e-9}]
            if {$x > 0 && $x < 4e-9} {
                set pulse [expr {$pulse + ($x < 2e-9 ? $x : 4e-9 - $x) / 4e-18}]
            }
            if {$t >= $toggle + 2e-9} {
                set out [expr {$out + $option(step)}]
            }
        }
        lappend column(time) $t
        lappend column(v(vdd)) 1.8
        lappend column(v(pha)) [expr {1.8 * $phase}]
        lappend column(v(outf)) [expr {$out - $droop * $t}]
        for {set index 0} {$index < [llength $levels]} {incr index} {
            set charge [lindex $charges $index]
            lappend column(i(vhold$index)) [expr {$option(idle_out) + $charge * $pulse}]
            lappend column(i(vsup$index)) [expr {-$option(idle_supply) - 2 * $charge * $pulse}]
        }
    }
    foreach name $names {
        dict set table $name $column($name)
    }
    return $table
}
set pump [blocks::pump [pump_record {2.6 2.8} {11.2e-12 8.8e-12}] {2.6 2.8}]
check "charge per toggle at 2.6 V" {lindex [dict get $pump rows] 0 1} 11.2e-12 1e-15
check "charge per toggle at 2.8 V" {lindex [dict get $pump rows] 1 1} 8.8e-12 1e-15
check "supply charge per toggle" {lindex [dict get $pump rows] 1 2} 17.6e-12 1e-15
check "idle draw from the output is a load" {dict get $pump i_leak} 2e-9 1e-12
check "doubler idle supply current" {dict get $pump idle_supply} 5e-9 1e-12
check "capacitance from the droop" {dict get $pump capacitance} 723e-12 1e-13
check "step of a toggle" {dict get $pump step} 0.012 1e-6
set pump [blocks::pump [pump_record {2.6 2.8} {11.2e-12 8.8e-12} idle_out 3e-9 capacitance 500e-12] {2.6 2.8}]
check "idle delivery is no load" {dict get $pump i_leak} -3e-9 1e-12
check "smaller capacitance" {dict get $pump capacitance} 500e-12 1e-13
check_error "no level at 2.80 V" {blocks::pump [pump_record {2.6 2.7} {11.2e-12 10e-12}] {2.6 2.7}} "*no level at 2.80 V*"
check_error "reversed charge" {blocks::pump [pump_record {2.6 2.8} {11.2e-12 -8.8e-12}] {2.6 2.8}} "*no charge into 2.8 V*"
check_error "too few toggles" {blocks::pump [pump_record {2.8} {8.8e-12} toggles 3] {2.8}} "*fewer than four*"
check_error "missing column" {blocks::pump [pump_record {2.8} {8.8e-12}] {2.6 2.8}} "*no column i(vhold1)*"

# tracking delay: CLK rises every 50 ns from 10 ns, ENA at 112 ns, PHL `delay` after each rise
proc phase_record {delay {enable 112e-9}} {
    set table [dict create]
    foreach name {time v(vdd) v(clk) v(ena) v(phl)} {
        set column($name) {}
    }
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        set phase [expr {fmod($t - 10e-9 + 50e-9, 50e-9)}]
        lappend column(time) $t
        lappend column(v(vdd)) 1.8
        lappend column(v(clk)) [expr {$t >= 10e-9 && $phase < 25e-9 ? 1.8 : 0.0}]
        lappend column(v(ena)) [expr {$t >= $enable ? 1.8 : 0.0}]
        lappend column(v(phl)) [expr {$t >= $enable && $phase >= $delay && $phase < 25e-9 ? 1.8 : 0.0}]
    }
    foreach name [array names column] {
        dict set table $name $column($name)
    }
    return $table
}
check "tracking delay" {parameters::tracking [phase_record 8.8e-9]} 8.8 0.06
check "longer tracking delay" {parameters::tracking [phase_record 17.6e-9]} 17.6 0.06
check_error "no enable" {parameters::tracking [phase_record 8.8e-9 1]} "*ENA never rises*"
check_error "no latch phase" {parameters::tracking [phase_record 30e-9]} "*fewer than three*"

# trip point: the output falls 1 mV a period from 2.845 V after 1 us, and DEC
# reads high from the first latch with the output below `trip`
proc trip_record {trip {stop 1}} {
    foreach name {time v(vdd) v(vout) v(dec) v(phl)} {
        set column($name) {}
    }
    set dec 0
    for {set i 0} {$i <= 40000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        set vout [expr {$t < 1e-6 ? 2.845 : 2.845 - 0.02e6 * ($t - 1e-6)}]
        set phase [expr {fmod($t + 40e-9, 50e-9)}]
        set phl [expr {$t >= 10e-9 && $phase >= 9e-9 && $phase < 25e-9}]
        if {$phl && $phase < 9.1e-9} {
            set dec [expr {$vout < $trip}]
        }
        lappend column(time) $t
        lappend column(v(vdd)) 1.8
        lappend column(v(vout)) $vout
        lappend column(v(dec)) [expr {1.8 * $dec}]
        lappend column(v(phl)) [expr {1.8 * $phl}]
        if {$stop && $dec} {
            break
        }
    }
    set table [dict create]
    foreach name [array names column] {
        dict set table $name $column($name)
    }
    return $table
}
check "trip point of a falling output" {blocks::trip [trip_record 2.8273] 1e-6} 2.8273 0.0006
check "lower trip point" {blocks::trip [trip_record 2.8100] 1e-6} 2.8100 0.0006
check "trip point from a record that runs on" {blocks::trip [trip_record 2.8273 0] 1e-6} 2.8273 0.0006
check_error "no low decision" {blocks::trip [trip_record 2.70] 1e-6} "*finds the output low*"
check_error "low from the start" {blocks::trip [trip_record 2.90 0] 1e-6} "*already finds the output low*"
