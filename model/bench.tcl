# Model against transistors: block runs, the model and the whole macro at one corner
#   tclsh model/bench.tcl agreement   all three, as the model bench
#   tclsh model/bench.tcl blocks      the block runs and the parameter file alone
set here [file dirname [file normalize [info script]]]
source [file join $here simulate.tcl]
source [file join $here blocks.tcl]
source [file join $here parameters.tcl]
source [file join $here .. measure record.tcl]

if {[catch {
    set mode [lindex $argv 0]
    if {[llength $argv] != 1 || $mode ni {agreement blocks}} {
        error "usage: tclsh model/bench.tcl agreement|blocks"
    }
    simulate::setup
    set folder [file normalize $::env(SIGNOFF_DIR)]

    # The whole macro runs beside the block runs, since it takes longest.
    if {$mode eq "agreement"} {
        set macro [simulate::start function [simulate::deck benches/function.sp] [file join $folder function]]
    }

    set parameters [parameters::from_blocks $folder]
    set file [file join $folder params.txt]
    parameters::write $parameters $file
    if {$mode eq "blocks"} {
        parameters::print $parameters
        exit 0
    }

    set image [simulate::build [file join $folder model]]
    simulate::model $image [file join $folder model] [dict create params $file iload_ua 25 seed 1 \
        code 8 stop_us 6.6 record [file join $folder model record.txt]]
    set model [figures function [window::read_table [file join $folder model record.txt]]]

    simulate::finish $macro
    set transistors [figures function [window::read_table [file join $folder function record.txt]]]

    set model_mean [dict get $model vout_mean]
    set transistor_mean [dict get $transistors vout_mean]
    puts [format "model_vout_v = %.5f" $model_mean]
    puts [format "transistor_vout_v = %.5f" $transistor_mean]
    puts [format "model_ripple_mv = %.3f" [dict get $model ripple_mv]]
    puts [format "transistor_ripple_mv = %.3f" [dict get $transistors ripple_mv]]
    puts [format "model_duty_pct = %.3f" [dict get $model pump_duty_pct]]
    puts [format "transistor_duty_pct = %.3f" [dict get $transistors pump_duty_pct]]
    parameters::print $parameters
    puts [format "error_mv = %.3f" [expr {1000.0 * abs($model_mean - $transistor_mean)}]]
} message]} {
    simulate::stop
    puts stderr "model: $message"
    exit 1
}
