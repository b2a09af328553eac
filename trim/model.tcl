# Model back end of the trim procedure: one model run from enable at a given code
source [file join [file dirname [info script]] .. measure record.tcl]
source [file join [file dirname [info script]] .. model simulate.tcl]

namespace eval model_backend {
    variable image {}
    variable params {}
    variable folder {}
    variable load 25
    variable seed 1
    # the function bench's run length, so that both means share one window
    variable stop_us 6.6
}

# image is a compiled model (simulate::build), params a parameter file. The
# run length must leave two pump intervals after the function bench's 5 us,
# which 6.6 us does at 25 uA.
proc model_backend::setup {image_path params_path folder_name {seed_value 1} {load_ua 25} {length_us 6.6}} {
    variable image
    variable params
    variable folder
    variable seed
    variable load
    variable stop_us
    foreach path [list $image_path $params_path] {
        if {![file readable $path]} {
            error "no file $path"
        }
    }
    set image [file normalize $image_path]
    set params [file normalize $params_path]
    set folder [file normalize $folder_name]
    set seed $seed_value
    set load $load_ua
    set stop_us $length_us
    file mkdir $folder
}

# Mean output at a code, in volts, over the function bench's window.
proc model_backend::measure {code} {
    variable image
    variable params
    variable folder
    variable seed
    variable load
    variable stop_us
    set record [file join $folder code$code.txt]
    simulate::model $image $folder [dict create params $params iload_ua $load seed $seed \
        code $code stop_us $stop_us record $record]
    return [dict get [figures function [window::read_table $record]] vout_mean]
}
