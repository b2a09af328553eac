# ngspice back end of the trim procedure: one regulate run at a given code
source [file join [file dirname [info script]] .. measure record.tcl]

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
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue"
    close $handle
}

# The regulate bench at a code and 25 uA. Its own includes are replaced by the
# header and netlist, then the top level and the kit's cells for the bench's
# drivers; ngspice keeps the first definition of a subcircuit, so the given
# netlist wins over the schematic that the top level includes again.
proc ngspice_backend::deck {code} {
    variable root
    variable header
    variable netlist
    variable load
    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set handle [open [file join $root benches regulate.sp] r]
    set bench [split [read $handle] "\n"]
    close $handle

    set lines [list "* trim measurement at code $code" ".include $header" ".include $netlist" \
        ".include [file join $root cells sugar_lift.spice]" ".include $cells" \
        ".param trim_code=$code iload=$load"]
    foreach line [lrange $bench 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            switch -- $path {
                cells/sugar_lift.spice - trim/typical_trim.spice {
                    continue
                }
                default {
                    set line ".include [file join $root $path]"
                }
            }
        }
        lappend lines $line
    }
    return [join $lines "\n"]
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
