# Measures of the trim yield and the load step through the model
source [file join $root model yield.tcl]
source [file join $root model loadstep.tcl]

# spread of the mismatch runs
check "mean" {yield::mean {1.0 2.0 6.0}} 3.0 1e-12
check "sample sigma" {yield::sigma {1.0 2.0 6.0}} [expr {sqrt(7.0)}] 1e-12
check "sigma of a scaled set" {yield::sigma {2.0 4.0 12.0}} [expr {2 * sqrt(7.0)}] 1e-12
check_error "one value has no spread" {yield::sigma {1.0}} "*too few*"

# figures of the sample folders
set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sugar-lift-yield-[pid]]
file mkdir [file join $folder tt_sample_1] [file join $folder tt_sample_2] [file join $folder tt]
simulate::write [file join $folder tt_sample_1 post.log] "offset_mv = 2.5"
simulate::write [file join $folder tt_sample_2 post.log] "offset_mv = -1.25"
check "figures of every sample" {yield::sample_figures $folder post.log offset_mv} {2.5 -1.25}
simulate::write [file join $folder tt_sample_2 post.log] "comparator: the decisions never change"
check_error "sample without its figure" {yield::sample_figures $folder post.log offset_mv} "*no figure offset_mv*"
simulate::write [file join $folder tt_sample_2 post.log] "offset_mv = 2.5.1"
check_error "garbled sample" {yield::sample_figures $folder post.log offset_mv} "*not a number*"
file delete [file join $folder tt_sample_2 post.log]
check_error "sample without its log" {yield::sample_figures $folder post.log offset_mv} "*no file*"
check_error "no sample folders" {yield::sample_figures [file join $folder tt] post.log offset_mv} "*no sample folders*"

# a sample's parameter file
set base [file join $folder base.txt]
simulate::write $base "vref 1.2\noffset 0.0125\nratio 8 0.428571429\nratio 10 0.434153401\nnoise 0.00026"
yield::sample_params $base 1.5 -6.0 1.2 [file join $folder sample.txt]
check "offset raised by the sample" {yield::parameter [file join $folder sample.txt] offset} 0.014 1e-12
check "ratio raised for a lower trip point" {yield::parameter [file join $folder sample.txt] "ratio 8"} [expr {1.2 / 2.794}] 1e-9
check "other codes scaled alike" {yield::parameter [file join $folder sample.txt] "ratio 10"} [expr {0.434153401 * 2.8 / 2.794}] 1e-9
check "other lines kept" {yield::parameter [file join $folder sample.txt] noise} 0.00026 1e-12
simulate::write $base "vref 1.2\noffset 0.0125"
check_error "base without code 8" {yield::sample_params $base 0 0 1.2 [file join $folder sample.txt]} "*no ratio for code 8*"
file delete -force $folder

# the output farther from 2.80 V, in either order and on either side
check "worst of two, higher first" {yield::worst {2.83 2.79}} 2.83
check "worst of two, higher last" {yield::worst {2.79 2.83}} 2.83
check "worst below, first" {yield::worst {2.76 2.81}} 2.76
check "worst below, last" {yield::worst {2.81 2.76}} 2.76

# every corner within the band, whichever corner misses
check "all corners within" {yield::within {2.81 2.77 2.845} 0.05} 1
check "first corner out" {yield::within {2.851 2.80 2.80} 0.05} 0
check "last corner out" {yield::within {2.80 2.80 2.749} 0.05} 0
check "middle corner out" {yield::within {2.80 2.74 2.80} 0.05} 0

# Load step: a sawtooth of 10 mV a period of 0.4 us about 2.80 V at the low
# load and 0.1 us about 2.79 V at the high one, lowered by `dip` volts for
# 0.5 us after the rise and raised by `peak` for 0.8 us after the fall.
proc step_record {dip peak} {
    set times {}
    set values {}
    for {set i 0} {$i <= 100000} {incr i} {
        set t [expr {$i * 1e-9}]
        if {$t >= 40e-6 && $t < 70e-6} {
            set v [expr {2.795 - 0.01 * fmod($t, 0.1e-6) / 0.1e-6}]
            set x [expr {$t - 40e-6}]
            if {$x < 0.5e-6} {
                set v [expr {$v - $dip}]
            }
        } else {
            set v [expr {2.805 - 0.01 * fmod($t, 0.4e-6) / 0.4e-6}]
            set x [expr {$t - 70e-6}]
            if {$x >= 0 && $x < 0.8e-6} {
                set v [expr {$v + $peak}]
            }
        }
        lappend times $t
        lappend values $v
    }
    return [dict create time $times v(vout) $values]
}
set summary [loadstep::summary [step_record 0.012 0.015] 40e-6 70e-6]
check "mean before the step" {dict get $summary mean_before_v} 2.800 1e-4
check "mean at the high load" {dict get $summary mean_high_v} 2.790 1e-4
check "mean after the step" {dict get $summary mean_after_v} 2.800 1e-4
check "droop below the mean, ripple included" {dict get $summary droop_mv} 27.0 0.2
check "overshoot above the mean, ripple included" {dict get $summary overshoot_mv} 30.0 0.2
check "recovery after the rise" {dict get $summary recovery_up_us} 0.5 0.01
check "recovery after the fall" {dict get $summary recovery_down_us} 0.8 0.01
set summary [loadstep::summary [step_record 0.015 0.012] 40e-6 70e-6]
check "larger droop" {dict get $summary droop_mv} 30.0 0.2
check "smaller overshoot" {dict get $summary overshoot_mv} 27.0 0.2
set summary [loadstep::summary [step_record 0.012 0.002] 40e-6 70e-6]
check "a peak inside the ripple ends sooner" {expr {[dict get $summary recovery_down_us] < 0.5}} 1
check_error "steps too near the ends" {loadstep::summary [step_record 0 0] 5e-6 70e-6} "*too short*"

# noise band of the load step
check "band of 3 sigma at code 10" {expr {1e3 * [loadstep::noise_margin [file join $root tests cases loadstep_params.txt] 10]}} 3.0 0.01
check "band at another code" {expr {1e3 * [loadstep::noise_margin [file join $root tests cases loadstep_params.txt] 8]}} 6.0 0.01
check_error "no noise line" {loadstep::noise_margin [file join $root tests cases loadstep_params_no_noise.txt] 10} "*no noise*"
check_error "no ratio at the code" {loadstep::noise_margin [file join $root tests cases loadstep_params.txt] 3} "*no noise or no ratio*"
