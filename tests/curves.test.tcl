# Figures of the curve runs, curves/figures.tcl
source [file join $root curves figures.tcl]
set cases [file join $here cases curves]

# SPICE numbers
check "load with a micro suffix" {curves::spice_number 5u} 5e-6 1e-18
check "load with a milli suffix" {curves::spice_number 0.5m} 5e-4 1e-15
check "mega is not milli" {curves::spice_number 2meg} 2e6 1e-6
check "no load" {curves::spice_number 0} 0
check_error "unknown suffix" {curves::spice_number 5x} "*not a SPICE number*"

# figures printed by a post script
set figures [curves::read_figures [file join $cases runs regulate spec regulate tt_iload_50u post.log]]
check "figure read" {dict get $figures ripple_mv} 17.5
check "all figures read" {dict size $figures} 8
check_error "failed post script" {curves::read_figures [file join $cases post_failed.log]} "*line 1 is not a figure*"
check_error "figure given twice" {curves::read_figures [file join $cases post_twice.log]} "*vout_mean twice*"
check_error "empty figures" {curves::read_figures [file join $cases post_empty.log]} "*no figures*"
check_error "missing figures" {curves::read_figures [file join $cases nothing.log]} "*no figures file*"

# regulation over load, sorted by corner and then by load as a number
set rows [curves::regulation [file join $cases runs regulate]]
check "one row a run" {llength $rows} 4
check "corner order" {lmap row $rows {dict get $row corner}} {ff_hot tt tt tt}
check "loads in uA, numeric order" {lmap row $rows {format %g [dict get $row load_ua]}} {20 0 5 50}
check "efficiency at full load" {dict get [lindex $rows 3] efficiency_pct} 44.3
check "ripple at light load" {dict get [lindex $rows 2] ripple_mv} 13
check "no efficiency at no load" {dict exists [lindex $rows 1] efficiency_pct} 0
check_error "efficiency missing under load" {curves::regulation [file join $cases post_no_efficiency]} "*no efficiency_pct*"
check_error "folder without a load" {curves::regulation [file join $cases bad_folder]} "*does not name a corner and a load*"
check_error "no runs" {curves::regulation [file join $cases nothing]} "*no runs of regulate*"

# offset seeds, in seed order
check "offsets by seed" {curves::offsets [file join $cases runs offset]} {1 -1.5 2.5}
check_error "unparsed offset" {curves::offsets [file join $cases bad_offset]} "*tt_sample_2*not a figure*"
check_error "no offset samples" {curves::offsets [file join $cases nothing]} "*no offset samples*"

# statistics and bins
set summary [curves::statistics {1 2 3 4}]
check "mean" {dict get $summary mean} 2.5 1e-12
check "sample sigma" {dict get $summary sigma} [expr {sqrt(5.0 / 3)}] 1e-12
check "least and greatest, rising" {list [dict get $summary least] [dict get $summary greatest]} {1 4}
set summary [curves::statistics {4 -3 2 1}]
check "least and greatest, falling" {list [dict get $summary least] [dict get $summary greatest]} {-3 4}
check_error "one value has no sigma" {curves::statistics {2}} "*at least two*"
check "bins with an empty one" {curves::histogram {0.1 0.2 0.6 1.7} 0.5} {{0.25 2} {0.75 1} {1.25 0} {1.75 1}}
check "bins below zero" {curves::histogram {-0.1 0.1} 0.5} {{-0.25 1} {0.25 1}}
check_error "no values to bin" {curves::histogram {} 0.5} "*no values*"

# start-up waveform from EN rising, EN crossing half the supply at 105 ns
set table [dict create time {} v(vdd) {} v(en) {} v(vout) {}]
for {set i 0} {$i <= 100} {incr i} {
    set t [expr {$i * 10e-9}]
    dict lappend table time $t
    dict lappend table v(vdd) 1.8
    dict lappend table v(en) [expr {$t < 100e-9 ? 0.0 : ($t < 110e-9 ? 1.8 * ($t - 100e-9) / 10e-9 : 1.8)}]
    dict lappend table v(vout) [expr {$t < 200e-9 ? 0.0 : 2.8 * ($t - 200e-9) / 800e-9}]
}
# Points at least 45 ns apart from samples 10 ns apart fall every 50 ns.
set points [curves::startup_points $table 45]
check "time from enable" {format %.3f [lindex $points 0 0]} -0.105
check "one point every 50 ns" {format %.3f [expr {[lindex $points 1 0] - [lindex $points 0 0]}]} 0.050
check "points kept" {llength $points} 21
check "output half way" {format %.3f [lindex $points 12 1]} 1.400
check "output at the end" {format %.3f [lindex $points end 1]} 2.800
check_error "no enable in the record" {curves::startup_points [dict replace $table v(en) [lrepeat 101 0.0]] 45} "*EN never rises*"

# trim samples of the model
set samples [curves::read_samples [file join $cases samples.csv]]
check "samples read" {llength $samples} 4
check "signed error from the trimmed output" {format %.1f [dict get [lindex $samples 3] trimmed_error_mv]} -6.0
set yield [curves::trim_yield $samples 20]
check "yield within 20 mV" {dict get $yield passed} 3
check "yield share" {dict get $yield yield_pct} 75.0 1e-9
check "code held at every corner" {dict get $yield corners_held} 3
check "a tighter limit passes fewer" {dict get [curves::trim_yield $samples 4] passed} 1
check_error "missing error column" {curves::read_samples [file join $cases samples_header.csv]} "*header*"
check_error "text in a field" {curves::read_samples [file join $cases samples_text.csv]} "*ss_cold_v 'x' is not a number*"
check_error "short line" {curves::read_samples [file join $cases samples_short.csv]} "*9 fields for 10*"
check_error "code out of range" {curves::read_samples [file join $cases samples_code.csv]} "*code '16'*"
check_error "error not from the trimmed output" {curves::read_samples [file join $cases samples_error.csv]} "*does not match trimmed_v*"
check_error "no samples" {curves::read_samples [file join $cases samples_empty.csv]} "*no samples*"
check_error "no samples file" {curves::read_samples [file join $cases nothing.csv]} "*no trim samples file*"

# run list, the last line of a group winning
set runs [curves::read_runs [file join $cases runs.txt]]
check "groups" {lsort [dict keys $runs]} {offset regulate}
check "last run of a group" {dict get $runs regulate commit} def5678-dirty
check "its status" {dict get $runs regulate status} failed
check_error "garbled run list" {curves::read_runs [file join $cases runs_garbled.txt]} "*unreadable line*"
