# Settling measure of measure/settle.tcl
source [file join $root measure settle.tcl]

# Offset phases from 27 to 50 ns of each 50 ns period, a step at 200 ns, and a
# held correction that moves from 0.50 V towards 0.52 V with time constant tau
# while PHOS is high and holds between phases.
proc settle_record {tau args} {
    array set option {delta 0.020 periods 16 dt 0.05e-9}
    array set option $args
    set table [dict create time {} v(phos) {} v(vdd) {} held {} v(step) {}]
    set phase_time 0.0
    set previous 0.0
    set stop [expr {$option(periods) * 50e-9}]
    for {set t 0.0} {$t <= $stop + 1e-15} {set t [expr {$t + $option(dt)}]} {
        set within [expr {fmod($t, 50e-9)}]
        set phos [expr {$within >= 27e-9 && $within < 50e-9 ? 1.8 : 0.0}]
        if {$t >= 200e-9 && $phos > 0} {
            set phase_time [expr {$phase_time + $option(dt)}]
        }
        set held [expr {0.50 + ($t < 200e-9 ? 0.0 : $option(delta) * (1 - exp(-$phase_time / $tau)))}]
        dict lappend table time $t
        dict lappend table v(phos) $phos
        dict lappend table v(vdd) 1.8
        dict lappend table held $held
        dict lappend table v(step) [expr {$t >= 200e-9 ? 1e-6 : 0.0}]
    }
    return $table
}

# A 2 ns loop reaches 1% after 9.21 ns of its 23 ns phase.
set fast [settle::figures [settle_record 2e-9]]
check "fast loop margin" {dict get $fast settle_margin_ns} [expr {23 - 2 * log(100)}] 0.1
check "phase length" {dict get $fast offset_phase_ns} 23.0 0.1
check "held step" {dict get $fast held_step_mv} 20.0 0.01
check "negative step reads the same margin" {dict get [settle::figures [settle_record 2e-9 delta -0.020]] settle_margin_ns} [expr {23 - 2 * log(100)}] 0.1

# A 12 ns loop holds at 85% when its first phase ends and needs 55 ns in all,
# so the margin is negative, never the +0.6 ns of a held-value reading.
set slow [settle::figures [settle_record 12e-9]]
check "slow loop margin is negative" {dict get $slow settle_margin_ns} [expr {23 - 12 * log(100)}] 0.2
check "a 4 ns loop just fits" {dict get [settle::figures [settle_record 4e-9]] settle_margin_ns} [expr {23 - 4 * log(100)}] 0.1

check_error "too few phases after the step" {settle::figures [settle_record 2e-9 periods 10]} "*fewer than nine*"
check_error "no step" {settle::figures [settle_record 2e-9 delta 0.0]} "*does not move*"
set flat [settle_record 2e-9]
dict set flat v(step) [lrepeat [llength [dict get $flat v(step)]] 0.0]
check_error "no step current" {settle::figures $flat} "*no correction step*"
check_error "record without the held column" {settle::figures [dict remove $flat held]} "*no column held*"
