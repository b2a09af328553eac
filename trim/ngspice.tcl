# ngspice back end of the trim procedure: one regulate run at a given code
source [file join [file dirname [info script]] .. measure record.tcl]
source [file join [file dirname [info script]] .. model simulate.tcl]

namespace eval ngspice_backend {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable header {}
    variable netlist {}
    variable folder {}
    variable load 25u
}

# Use the models and cells that sign-off gives a command bench, or, run by
# hand, the kit's typical models and the schematic.
proc ngspice_backend::setup {folder_name} {
    variable root
    variable header
    variable netlist
    variable folder
    set folder [file normalize $folder_name]
    file mkdir $folder
    if {[info exists ::env(SIGNOFF_HEADER)] && [info exists ::env(SIGNOFF_NETLIST)]} {
        set header [file normalize $::env(SIGNOFF_HEADER)]
        set netlist [file normalize $::env(SIGNOFF_NETLIST)]
        set simulate::header $header
        set simulate::netlist $netlist
        return
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle ".lib $kit tt\n.temp 27\n.param vdd=1.8\n.param vref=1.2"
    close $handle
    set netlist [file join $root cells sugar_lift.spice]
    set simulate::header $header
    set simulate::netlist $netlist
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue"
    close $handle
}

# The regulate bench at a code and 25 uA, built as the model's block decks are
# (simulate::prepare). The committed typical-trim include is left out, since the
# code is the one under measurement.
proc ngspice_backend::deck {code} {
    variable root
    variable load
    set handle [open [file join $root benches regulate.sp] r]
    set bench [read $handle]
    close $handle
    set bench [regsub -line -all {^\.include\s+trim/typical_trim\.spice\s*$\n?} $bench ""]
    return [simulate::prepare $bench [dict create trim_code $code iload $load]]
}

# Mean output at a code, in volts.
proc ngspice_backend::measure {code} {
    variable folder
    set run [file join $folder code$code]
    file mkdir $run
    if {[file exists [file join $folder .spiceinit]]} {
        file copy -force [file join $folder .spiceinit] $run
    }
    set handle [open [file join $run run.sp] w]
    puts $handle [deck $code]
    close $handle

    set here [pwd]
    cd $run
    set failed [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed at code $code: $message (see [file join $run run.log])"
    }
    set handle [open [file join $run run.log] r]
    set log [read $handle]
    close $handle
    if {[regexp -line {^(Error|ERROR|Fatal).*$|Timestep too small.*$} $log found]} {
        error "ngspice failed at code $code: $found"
    }
    set table [window::read_table [file join $run record.txt]]
    return [dict get [figures regulate $table] vout_mean]
}
