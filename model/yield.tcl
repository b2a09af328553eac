# Trim yield through the model over mismatch samples
#   tclsh model/yield.tcl FOLDER [COUNT]
# The trim measures at 25 uA, and each corner's column holds the output at the
# held code farther from 2.80 V of the two loads of the trimmed-output row.
# FOLDER holds the sign-off runs that make yield starts: blocks (the model
# bench's block runs at tt, ss_cold and ff_hot), offset (the offset bench's
# seeds at tt) and divider (the divider bench's samples at tt).
set here [file dirname [file normalize [info script]]]
source [file join $here simulate.tcl]
source [file join $here blocks.tcl]
source [file join [file dirname $here] trim procedure.tcl]
source [file join [file dirname $here] trim model.tcl]

namespace eval yield {
    variable corners {tt ss_cold ff_hot}
    variable band 0.050
    # the loads of the specification's trimmed-output row, and a run long
    # enough for two pump intervals after 5 us at the lighter one
    variable loads {5 50}
    variable corner_us 16
    variable header "seed,offset_mv,divider_mv,code,measured_v,trimmed_v,error_mv,tt_v,ss_cold_v,ff_hot_v"
    # at least as many mismatch runs of each block as the offset row takes
    variable runs 30
}

# One figure from every sample folder of a sign-off run, as a list. Every
# folder NAME_sample_N must hold the figure in its log.
proc yield::sample_figures {folder log name} {
    set paths [lsort -dictionary [glob -nocomplain -directory $folder -type d *_sample_*]]
    if {[llength $paths] == 0} {
        error "no sample folders in $folder"
    }
    set values {}
    foreach path $paths {
        set figures [blocks::printed [simulate::read [file join $path $log]]]
        lappend values [blocks::figure $figures $name]
    }
    return $values
}

proc yield::mean {values} {
    if {[llength $values] < 2} {
        error "[llength $values] values are too few for a spread"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Sample standard deviation.
proc yield::sigma {values} {
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Standard normal draws from Tcl's seeded generator (Box-Muller).
proc yield::normal {} {
    set u [expr {1.0 - rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * rand())}]
}

# A parameter file with the offset raised by offset_mv and the ratios scaled
# so that an ideal comparator's trip point at code 8 moves by divider_mv.
proc yield::sample_params {base offset_mv divider_mv vref path} {
    set lines {}
    foreach line [split [string trim [simulate::read $base]] "\n"] {
        if {[regexp {^offset\s+(\S+)$} $line -> value]} {
            set line [format "offset %.9g" [expr {$value + 1e-3 * $offset_mv}]]
        } elseif {[regexp {^ratio\s+(\d+)\s+(\S+)$} $line -> code value]} {
            if {$code == 8} {
                set ratio8 $value
            }
            lappend ratios $code $value
            continue
        }
        lappend lines $line
    }
    if {![info exists ratio8]} {
        error "$base holds no ratio for code 8"
    }
    set trip [expr {$vref / $ratio8}]
    set scale [expr {$trip / ($trip + 1e-3 * $divider_mv)}]
    foreach {code value} $ratios {
        lappend lines [format "ratio %d %.9f" $code [expr {$value * $scale}]]
    }
    simulate::write $path [join $lines "\n"]
}

proc yield::parameter {path name} {
    foreach line [split [simulate::read $path] "\n"] {
        if {[regexp "^$name\\s+(\\S+)\$" $line -> value] && [blocks::number $value]} {
            return $value
        }
    }
    error "$path holds no $name"
}

# The output farthest from 2.80 V.
proc yield::worst {outputs} {
    set worst [lindex $outputs 0]
    foreach output $outputs {
        if {abs($output - 2.80) > abs($worst - 2.80)} {
            set worst $output
        }
    }
    return $worst
}

# Whether every corner's output lies within band of 2.80 V.
proc yield::within {outputs band} {
    foreach output $outputs {
        if {abs($output - 2.80) > $band} {
            return 0
        }
    }
    return 1
}

proc yield::run {folder count} {
    variable corners
    variable band
    variable header
    variable loads
    variable corner_us
    variable runs
    set folder [file normalize $folder]
    set work [file join $folder work]
    file mkdir $work

    # mismatch of the comparator and the divider, against their nominal runs
    set static [blocks::figure [blocks::printed [simulate::read \
        [file join $folder blocks spec model tt command.log]]] static_offset_mv]
    set offsets [lmap value [sample_figures [file join $folder offset spec offset] post.log offset_mv] \
        {expr {$value - $static}}]
    set nominal [blocks::figure [blocks::printed [simulate::read \
        [file join $folder divider spec divider tt run.log]]] vout_code8]
    set dividers [lmap value [sample_figures [file join $folder divider spec divider] run.log vout_code8] \
        {expr {1e3 * ($value - $nominal)}}]
    foreach {name values} [list offset $offsets divider $dividers] {
        if {[llength $values] < $runs} {
            error "[llength $values] $name runs, fewer than $runs"
        }
    }
    set offset_mean [mean $offsets]
    set offset_sigma [sigma $offsets]
    set divider_mean [mean $dividers]
    set divider_sigma [sigma $dividers]

    foreach corner $corners {
        set base($corner) [file join $folder blocks spec model $corner params.txt]
        set vref($corner) [parameter $base($corner) vref]
    }
    set image [simulate::build $work]

    set handle [open [file join $folder samples.csv] w]
    puts $handle $header
    expr {srand(20261225)}
    set trimmed_pass 0
    set corner_pass 0
    set codes [dict create]
    for {set seed 1} {$seed <= $count} {incr seed} {
        set offset_mv [expr {$offset_mean + $offset_sigma * [normal]}]
        set divider_mv [expr {$divider_mean + $divider_sigma * [normal]}]
        foreach corner $corners {
            set params($corner) [file join $work $corner.txt]
            sample_params $base($corner) $offset_mv $divider_mv $vref($corner) $params($corner)
        }

        model_backend::setup $image $params(tt) $work $seed
        set result [trim::run model_backend::measure]
        set code [dict get $result code]
        dict incr codes $code
        set outputs {}
        foreach corner $corners {
            set levels {}
            foreach load $loads {
                model_backend::setup $image $params($corner) $work $seed $load $corner_us
                lappend levels [model_backend::measure $code]
            }
            lappend outputs [worst $levels]
        }
        incr trimmed_pass [dict get $result pass]
        incr corner_pass [within $outputs $band]
        puts $handle [format "%d,%.4f,%.4f,%d,%.5f,%.5f,%.3f,%.5f,%.5f,%.5f" $seed $offset_mv $divider_mv \
            $code [dict get $result measured] [dict get $result trimmed] [dict get $result error_mv] {*}$outputs]
    }
    close $handle

    set lines {}
    lappend lines [format "samples = %d" $count]
    lappend lines [format "offset_mean_mv = %.3f" $offset_mean]
    lappend lines [format "offset_sigma_mv = %.3f" $offset_sigma]
    lappend lines [format "offset_runs = %d" [llength $offsets]]
    lappend lines [format "divider_mean_mv = %.3f" $divider_mean]
    lappend lines [format "divider_sigma_mv = %.3f" $divider_sigma]
    lappend lines [format "divider_runs = %d" [llength $dividers]]
    lappend lines "corner_loads = [join $loads " and "] uA"
    lappend lines [format "trim_yield_pct = %.2f" [expr {100.0 * $trimmed_pass / $count}]]
    lappend lines [format "corner_yield_pct = %.2f" [expr {100.0 * $corner_pass / $count}]]
    foreach code [lsort -integer [dict keys $codes]] {
        lappend lines [format "code_%d = %d" $code [dict get $codes $code]]
    }
    simulate::write [file join $folder summary.txt] [join $lines "\n"]
    puts [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] < 1 || [llength $argv] > 2} {
            error "usage: tclsh model/yield.tcl FOLDER \[COUNT\]"
        }
        set count [expr {[llength $argv] == 2 ? [lindex $argv 1] : 1000}]
        if {![string is integer -strict $count] || $count < 1} {
            error "the sample count '$count' is not a positive whole number"
        }
        yield::run [lindex $argv 0] $count
    } message]} {
        puts stderr "yield: $message"
        exit 1
    }
}
