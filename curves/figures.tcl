# Figures of the recorded curve runs, read from signoff's run folders and the trim samples
source [file join [file dirname [file normalize [info script]]] .. measure window.tcl]

namespace eval curves {}

# A SPICE number with an optional scale suffix (5u, 0.5m, 2.8), as a double.
proc curves::spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

# Figures that a bench's post script printed, as a dict of name to number.
# Every non-blank line must read "name = number", since post.log also holds the
# script's error when the run failed.
proc curves::read_figures {path} {
    if {![file readable $path]} {
        error "no figures file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set figures [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            error "$path line $number is not a figure: '[string trim $line]'"
        }
        if {[dict exists $figures $name]} {
            error "$path gives $name twice"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "$path holds no figures"
    }
    return $figures
}

proc curves::require {figures names where} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$where has no $name"
        }
    }
}

# Run folders of one bench under a signoff sim --out folder, as a list of
# {corner load_ua folder}. Folder names are CORNER_iload_LOAD (tt_iload_5u).
proc curves::runs {out bench} {
    set base [file join $out spec $bench]
    if {![file isdirectory $base]} {
        error "no runs of $bench under $out"
    }
    set found {}
    foreach folder [lsort [glob -nocomplain -type d -directory $base *]] {
        set name [file tail $folder]
        if {![regexp {^(.+)_iload_([^_]+)$} $name -> corner load]} {
            error "run folder $name does not name a corner and a load"
        }
        lappend found [list $corner [expr {1e6 * [spice_number $load]}] $folder]
    }
    if {[llength $found] == 0} {
        error "no runs of $bench under $out"
    }
    return $found
}

# Regulate figures over load, a list of dicts sorted by corner and load.
proc curves::regulation {out} {
    set rows {}
    foreach run [runs $out regulate] {
        lassign $run corner load folder
        set figures [read_figures [file join $folder post.log]]
        require $figures {vout_mean ripple_mv pump_duty_pct idd_ua} [file tail $folder]
        set row [dict create corner $corner load_ua $load]
        foreach name {vout_mean ripple_mv pump_duty_pct idd_ua} {
            dict set row $name [dict get $figures $name]
        }
        # No load has no efficiency, and the post script leaves it out there.
        if {$load > 0} {
            require $figures efficiency_pct [file tail $folder]
            dict set row efficiency_pct [dict get $figures efficiency_pct]
        }
        lappend rows $row
    }
    return [lsort -command curves::by_corner_and_load $rows]
}

proc curves::by_corner_and_load {a b} {
    set order [string compare [dict get $a corner] [dict get $b corner]]
    if {$order != 0} {
        return $order
    }
    return [expr {[dict get $a load_ua] < [dict get $b load_ua] ? -1 : [dict get $a load_ua] > [dict get $b load_ua]}]
}

# Start-up of one run: its figures and the waveform as {time_us vout} pairs from
# EN rising, one point every step_ns at most.
proc curves::startup {folder {step_ns 5}} {
    set figures [read_figures [file join $folder post.log]]
    require $figures {startup_us vout_mean} [file tail $folder]
    set table [window::read_table [file join $folder record.txt]]
    return [dict create figures $figures points [startup_points $table $step_ns]]
}

proc curves::startup_points {table step_ns} {
    if {$step_ns <= 0} {
        error "the point spacing must be positive"
    }
    set enable [window::enabled $table]
    set points {}
    set next -1e99
    foreach time [window::column $table time] vout [window::column $table v(vout)] {
        set since [expr {1e6 * ($time - $enable)}]
        if {$since >= $next} {
            lappend points [list $since $vout]
            set next [expr {$since + 1e-3 * $step_ns}]
        }
    }
    return $points
}

# Offsets of the sampled offset runs, in mV, one a seed in seed order.
proc curves::offsets {out} {
    set base [file join $out spec offset]
    set folders [glob -nocomplain -type d -directory $base *_sample_*]
    if {[llength $folders] == 0} {
        error "no offset samples under $out"
    }
    set seeded {}
    foreach folder $folders {
        if {![regexp {_sample_([0-9]+)$} $folder -> seed]} {
            error "sample folder [file tail $folder] has no seed number"
        }
        set figures [read_figures [file join $folder post.log]]
        require $figures offset_mv [file tail $folder]
        lappend seeded [list $seed [dict get $figures offset_mv]]
    }
    return [lmap pair [lsort -integer -index 0 $seeded] {lindex $pair 1}]
}

# Mean and sample standard deviation (n - 1).
proc curves::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "statistics need at least two values, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]]
}

# Counts in bins of width, edges on whole multiples of width, as {centre count}
# pairs from the lowest filled bin to the highest, empty ones included.
proc curves::histogram {values width} {
    if {$width <= 0} {
        error "bin width must be positive"
    }
    if {[llength $values] == 0} {
        error "no values to bin"
    }
    set counts [dict create]
    foreach value $values {
        set bin [expr {int(floor($value / double($width)))}]
        dict incr counts $bin
    }
    set bins [lsort -integer [dict keys $counts]]
    set result {}
    for {set bin [lindex $bins 0]} {$bin <= [lindex $bins end]} {incr bin} {
        set count [expr {[dict exists $counts $bin] ? [dict get $counts $bin] : 0}]
        lappend result [list [expr {($bin + 0.5) * $width}] $count]
    }
    return $result
}

# Trim samples of the model's yield run, a list of dicts.
# The header must be exactly the expected one and every field a number.
proc curves::read_samples {path} {
    set header {seed offset_mv divider_mv code measured_v trimmed_v error_mv tt_v ss_cold_v ff_hot_v}
    if {![file readable $path]} {
        error "no trim samples file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[split [string trim [lindex $lines 0]] ,] ne $header} {
        error "$path does not start with the header [join $header ,]"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $header]} {
            error "$path line $number has [llength $fields] fields for [llength $header]"
        }
        set row [dict create]
        foreach name $header field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number: $name '$field' is not a number"
            }
            dict set row $name $field
        }
        set code [dict get $row code]
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "$path line $number: code '$code' is not a whole number from 0 to 15"
        }
        # error_mv must be the trimmed output's error, whichever its sign convention.
        set error_mv [expr {1000.0 * ([dict get $row trimmed_v] - 2.80)}]
        if {abs(abs([dict get $row error_mv]) - abs($error_mv)) > 0.5} {
            error "$path line $number: error_mv [dict get $row error_mv] does not match trimmed_v [dict get $row trimmed_v]"
        }
        dict set row trimmed_error_mv $error_mv
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path holds no samples"
    }
    return $rows
}

# Trim yield: parts within limit_mv after trim, and parts whose trimmed code holds
# 2.75 to 2.85 V at every corner.
proc curves::trim_yield {rows {limit_mv 20}} {
    set passed 0
    set corners_held 0
    foreach row $rows {
        if {abs([dict get $row trimmed_error_mv]) <= $limit_mv} {
            incr passed
        }
        set held 1
        foreach name {tt_v ss_cold_v ff_hot_v} {
            set value [dict get $row $name]
            if {$value < 2.75 || $value > 2.85} {
                set held 0
            }
        }
        incr corners_held $held
    }
    set count [llength $rows]
    return [dict create count $count passed $passed yield_pct [expr {100.0 * $passed / $count}] \
        corners_held $corners_held corners_held_pct [expr {100.0 * $corners_held / $count}]]
}

# Commit and command of each group in build/curves/runs.txt, the last line of each
# group winning, as a dict of group to {commit status wall_s command}.
proc curves::read_runs {path} {
    if {![file readable $path]} {
        error "no run list $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set groups [dict create]
    foreach line [split [string trim $text] "\n"] {
        if {![regexp {^(\S+) commit=(\S+) status=(ok|failed) wall_s=([0-9]+) started=\S+ command=(.+)$} $line -> group commit status seconds command]} {
            error "$path has an unreadable line: '$line'"
        }
        dict set groups $group [dict create commit $commit status $status wall_s $seconds command $command]
    }
    if {[dict size $groups] == 0} {
        error "$path lists no runs"
    }
    return $groups
}
