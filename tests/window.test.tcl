# Measures of measure/window.tcl and measure/record.tcl
source [file join $here synthetic.tcl]

# crossings, either edge
set times {0 1 2 3 4}
set values {0 1 0 1 0}
check "rising crossings" {window::crossings $times $values 0.5 rise} {0.5 2.5}
check "falling crossings" {window::crossings $times $values 0.5 fall} {1.5 3.5}
check "both crossings" {llength [window::crossings $times $values 0.5 both]} 4
check "average of a triangle" {window::average $times $values 0 4} 0.5 1e-12
check "average of a part" {window::average {0 2} {0 2} 1 2} 1.5 1e-12
check "extremes inside a window" {window::extremes $times $values 0.5 1.5} {0.5 1} 
check_error "sample outside the record" {window::sample $times $values 5} "*outside*"

# regulated window, one toggle a pumping decision
set alternate {}
for {set k 0} {$k < 24} {incr k} {
    lappend alternate [expr {$k % 2}]
}
set table [synthetic $alternate]
set window [window::regulated $table [lindex [window::toggles $table] 0]]
check "window starts after both decisions" {format %.1f [expr {1e9 * [dict get $window start]}]} 177.5
check "window ends at the last toggle" {format %.1f [expr {1e9 * [dict get $window end]}]} 1177.5
set figures [window::figures $table $window]
check "mean of a sawtooth" {dict get $figures vout_mean} 2.79225 0.0001
check "ripple of a sawtooth" {dict get $figures ripple_mv} 9.9 0.05
check "duty of one pump in two" {dict get $figures pump_duty_pct} 50.0 1e-9
check "one toggle a pump" {dict get $figures toggles_per_pump} 1.0 1e-9
check "supply current is positive" {dict get $figures idd_ua} 60.0 1e-6
check "efficiency" {dict get $figures efficiency_pct} [expr {100 * 2.79225 * 50 / (1.8 * 60)}] 0.01

# a pump that fires twice for each low reading
set table [synthetic $alternate per_pump 2 step 0.005]
set figures [window::figures $table [window::regulated $table [lindex [window::toggles $table] 0]]]
check "two toggles a pump" {dict get $figures toggles_per_pump} 2.0 1e-9
check "double firing doubles the duty" {dict get $figures pump_duty_pct} 100.0 1e-9

# a first toggle twice the size of the others
# Lowering the start by the extra step gives the same output from the first toggle on, so
# every figure must agree. With the same start the output stays 12 mV higher after it, and
# only the mean may follow.
set usual [figures regulate [synthetic $alternate]]
set large [figures regulate [synthetic $alternate start 2.783 first_step 0.022]]
foreach name {vout_mean ripple_mv pump_duty_pct toggles_per_pump idd_ua window_us} {
    check "large first toggle, lowered start, same $name" {dict get $large $name} [dict get $usual $name] 1e-9
}
set high [figures regulate [synthetic $alternate first_step 0.022]]
foreach name {ripple_mv pump_duty_pct toggles_per_pump idd_ua} {
    check "large first toggle, same $name" {dict get $high $name} [dict get $usual $name] 1e-9
}
check "large first toggle lifts the mean by the extra step" {expr {[dict get $high vout_mean] - [dict get $usual vout_mean]}} 0.012 1e-9

# TAP against the string's level in the regulated window
check "TAP on the string reads no shift" {dict get [figures regulate [synthetic $alternate]] tap_shift_mv} 0.0 1e-6
check "TAP low by 8 mV" {dict get [figures regulate [synthetic $alternate tap_shift -0.008]] tap_shift_mv} -8.0 1e-6
check "TAP high by 3 mV" {dict get [figures regulate [synthetic $alternate tap_shift 0.003]] tap_shift_mv} 3.0 1e-6
check "the ratio comes from time zero" {dict get [figures regulate [synthetic $alternate ratio 0.4343 tap_shift -0.005]] tap_shift_mv} -5.0 1e-6
check_error "regulate record without TAP" {figures regulate [dict remove [synthetic $alternate] v(xdut.tap)]} "*no column v(xdut.tap)*"

# records that cannot give a regulated window
set short [synthetic {0 1 0 1 0 0 0 0}]
check_error "fewer than two intervals" {window::regulated $short 0} "*fewer than two*"
set pumping [synthetic [lrepeat 20 1]]
check_error "no skipped decision" {window::regulated $pumping 0} "*never regulates*"
check_error "regulate bench with no toggle" {figures regulate [synthetic [lrepeat 20 0]]} "*never toggles*"

# start-up against the final mean
proc with_vout {table script} {
    set times [dict get $table time]
    set lambda [list t $script]
    dict set table v(vout) [lmap t $times {apply $lambda $t}]
    return $table
}
set pattern [concat [lrepeat 100 1] $alternate $alternate]
set rising {expr {$t < 20e-9 ? 0.0 : 2.8 * (1 - exp(-($t - 20e-9) / 0.5e-6))}}
set table [with_vout [synthetic $pattern] $rising]
set expected [expr {0.5 * log(2.8 / (2.8 - 0.98 * 2.8))}]
check "start-up of an exponential" {expr {1e6 * [window::settling $table 2.8 0.02]}} $expected 0.002
check "start-up bench figure" {dict get [figures startup $table] startup_us} $expected 0.005

# the last entry counts, whichever excursion is larger
set late_small {expr {$t < 20e-9 ? 0.0 : 2.8 * (1 - exp(-($t - 20e-9) / 0.5e-6)) + ($t > 2.5e-6 && $t < 2.6e-6 ? 0.3 : 0) + ($t > 4.0e-6 && $t < 4.1e-6 ? -0.1 : 0)}}
set late_large {expr {$t < 20e-9 ? 0.0 : 2.8 * (1 - exp(-($t - 20e-9) / 0.5e-6)) + ($t > 2.5e-6 && $t < 2.6e-6 ? -0.1 : 0) + ($t > 4.0e-6 && $t < 4.1e-6 ? 0.3 : 0)}}
check "late small excursion" {format %.2f [expr {1e6 * [window::settling [with_vout [synthetic $pattern] $late_small] 2.8 0.02]}]} 4.08
check "late large excursion" {format %.2f [expr {1e6 * [window::settling [with_vout [synthetic $pattern] $late_large] 2.8 0.02]}]} 4.08

# a start that stalls low and creeps up is timed against the regulated level
set stall_pattern [concat [lrepeat 122 1] $alternate]
set stall {expr {$t < 2.9e-6 ? 2.6 * $t / 2.9e-6 : ($t < 6.0e-6 ? 2.6 + 0.2 * ($t - 2.9e-6) / 3.1e-6 : 2.8)}}
set table [with_vout [synthetic $stall_pattern] $stall]
set expected [expr {1e6 * (2.9e-6 + (2.8 * 0.98 - 2.6) / 0.2 * 3.1e-6 - 20e-9)}]
check "stalled start timed to the regulated level" {dict get [figures startup $table] startup_us} $expected 0.01
check_error "start that never regulates" {figures startup [with_vout [synthetic [lrepeat 140 1]] $rising]} "*never regulates*"
set low {expr {$t < 20e-9 ? 0.0 : 2.7 * (1 - exp(-($t - 20e-9) / 0.5e-6))}}
check_error "final mean outside the band" {figures startup [with_vout [synthetic $pattern] $low]} "*outside 2.75 to 2.85*"
check "function bench reads the final mean" {format %.3f [dict get [figures function [with_vout [synthetic $pattern] $low]] vout_mean]} 2.700

# records on disk
set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sugar-lift-tests-[pid]]
file mkdir $folder
set table [synthetic $alternate]
write_table $table [file join $folder record.txt]
check "a written record reads back" {format %.5f [dict get [window::figures [window::read_table [file join $folder record.txt]] $window] vout_mean]} [format %.5f [dict get [window::figures $table $window] vout_mean]]
file delete -force $folder
check_error "missing record" {window::read_table [file join $here cases no_such_record.txt]} "*no waveform file*"
check_error "garbled number" {window::read_table [file join $here cases record_garbled.txt]} "*is not a number*"
check_error "ragged line" {window::read_table [file join $here cases record_ragged.txt]} "*fields for*"
check_error "time running backwards" {window::read_table [file join $here cases record_backwards.txt]} "*backwards*"
check_error "record with one line" {window::read_table [file join $here cases record_short.txt]} "*too few*"
check_error "missing column" {window::toggles [window::read_table [file join $here cases record_no_phase.txt]]} "*no column v(xdut.pha)*"
check_error "unknown bench" {figures ripple $table} "*no bench*"
check "regulate bench window after the first toggle" {format %.1f [expr {1e3 * [dict get [figures regulate [synthetic $alternate]] window_us]}]} 1000.0
