# Load step through the model, 5 to 50 to 5 uA at the typical-trim code
#   tclsh model/loadstep.tcl FOLDER
# FOLDER holds blocks, the model bench's block runs at tt, which make loadstep starts.
set here [file dirname [file normalize [info script]]]
source [file join $here simulate.tcl]
source [file join [file dirname $here] measure window.tcl]
source [file join [file dirname $here] trim procedure.tcl]

namespace eval loadstep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable low_ua 5
    variable high_ua 50
    variable up_us 20
    variable down_us 60
    variable stop_us 100
    # the response is looked for this long after each step
    variable response 2e-6
    # and the settled band taken over this long before the next change
    variable settled 10e-6
    # The band is widened by 3 sigma of the decision noise at VOUT, which run
    # sets from the parameter file, since a noisy trip point puts single peaks
    # outside any band that a finite stretch of the record sets.
    variable margin 2e-3
}

# Last time after `from` and before `to` at which the output lies outside
# band, less `from`. Zero if it never leaves the band.
proc loadstep::recovery {times values from to band} {
    lassign $band low high
    set last $from
    foreach time $times value $values {
        if {$time > $from && $time < $to && ($value < $low || $value > $high)} {
            set last $time
        }
    }
    return [expr {$last - $from}]
}

# Figures of a load-step record (time, v(vout)) with the steps at up and down
# seconds: means before, during and after the high load, the dip below the
# mean before the rise and the rise above the mean before the fall, and the
# time each step takes to bring the output into the band that it settles in,
# widened by margin.
proc loadstep::summary {table up down} {
    variable response
    variable settled
    variable margin
    set times [window::column $table time]
    set vout [window::column $table v(vout)]
    set end [lindex $times end]
    if {$up - $settled < [lindex $times 0] || $down - $up < $settled + $response || $end - $down < $settled + $response} {
        error "the record from [lindex $times 0] to $end s is too short for steps at $up and $down s"
    }
    set before [window::average $times $vout [expr {$up - $settled}] $up]
    set during [window::average $times $vout [expr {$down - $settled}] $down]
    set after [window::average $times $vout [expr {$end - $settled}] $end]
    lassign [window::extremes $times $vout $up [expr {$up + $response}]] dip
    lassign [window::extremes $times $vout $down [expr {$down + $response}]] - peak
    lassign [window::extremes $times $vout [expr {$down - $settled}] $down] low high
    set high_band [list [expr {$low - $margin}] [expr {$high + $margin}]]
    lassign [window::extremes $times $vout [expr {$end - $settled}] $end] low high
    set low_band [list [expr {$low - $margin}] [expr {$high + $margin}]]
    return [dict create mean_before_v $before mean_high_v $during mean_after_v $after \
        droop_mv [expr {1e3 * ($before - $dip)}] overshoot_mv [expr {1e3 * ($peak - $during)}] \
        recovery_up_us [expr {1e6 * [recovery $times $vout $up $down $high_band]}] \
        recovery_down_us [expr {1e6 * [recovery $times $vout $down $end $low_band]}]]
}

# Three sigma of the decision noise, referred to VOUT at a code, from a parameter file.
proc loadstep::noise_margin {path code} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^noise\s+(\S+)\s*$} $text -> noise] || ![string is double -strict $noise]
            || ![regexp -line "^ratio\\s+$code\\s+(\\S+)\\s*\$" $text -> ratio]
            || ![string is double -strict $ratio] || $ratio <= 0} {
        error "$path gives no noise or no ratio at code $code"
    }
    return [expr {3.0 * $noise / $ratio}]
}

proc loadstep::run {folder} {
    variable low_ua
    variable high_ua
    variable up_us
    variable down_us
    variable stop_us
    variable root
    set folder [file normalize $folder]
    set params [file join $folder blocks spec model tt params.txt]
    if {![file readable $params]} {
        error "no parameter file $params"
    }
    set code [trim::committed_code [file join $root trim typical_trim.spice]]
    variable margin
    set margin [noise_margin $params $code]
    set work [file join $folder work]
    set image [simulate::build $work]
    set model_record [file join $work record.txt]
    simulate::model $image $work [dict create params $params iload_ua $low_ua seed 1 code $code \
        stop_us $stop_us record $model_record step_ua $high_ua step_from_us $up_us step_to_us $down_us]

    set table [window::read_table $model_record]
    set handle [open [file join $folder record.txt] w]
    puts $handle "time vout iload"
    foreach time [dict get $table time] vout [dict get $table v(vout)] load [dict get $table i(vload)] {
        puts $handle "$time $vout $load"
    }
    close $handle

    set summary [summary $table [expr {1e-6 * $up_us}] [expr {1e-6 * $down_us}]]
    set lines [list "code = $code" [format "band_margin_mv = %.3f" [expr {1e3 * $margin}]]]
    dict for {name value} $summary {
        lappend lines [format "%s = %.5g" $name $value]
    }
    simulate::write [file join $folder summary.txt] [join $lines "\n"]
    puts [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 1} {
            error "usage: tclsh model/loadstep.tcl FOLDER"
        }
        loadstep::run [lindex $argv 0]
    } message]} {
        puts stderr "loadstep: $message"
        exit 1
    }
}
