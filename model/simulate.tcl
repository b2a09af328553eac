# Block decks through the sign-off's models and netlist, and runs of the model

namespace eval simulate {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable header {}
    variable netlist {}
    variable running {}
}

# The models and cells that sign-off gives a command bench.
proc simulate::setup {} {
    variable header
    variable netlist
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set: run this through signoff"
        }
    }
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "no file $path"
        }
    }
}

# A deck of the project with its own top-level include replaced by the header
# and netlist, then the top level and the kit's cells for the bench's drivers.
# ngspice keeps the first definition of a subcircuit, so the given netlist
# wins over the schematic that the top level includes again. Other includes
# are made absolute, and params are added as .param lines after the title.
proc simulate::deck {path {params {}}} {
    variable root
    return [prepare [read [file join $root $path]] $params]
}

proc simulate::prepare {text {params {}}} {
    variable root
    variable header
    variable netlist
    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set bench [split $text "\n"]

    set lines [list "[lindex $bench 0] (through the sign-off's netlist)" ".include $header" \
        ".include $netlist" ".include [file join $root cells sugar_lift.spice]" ".include $cells"]
    dict for {name value} $params {
        lappend lines ".param $name=$value"
    }
    foreach line [lrange $bench 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> included]} {
            if {$included eq "cells/sugar_lift.spice"} {
                continue
            }
            set line ".include [file join $root $included]"
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

# Inner nets of the core, probed by their schematic names (xcore.xloop.K1),
# carry flat names (xcore.xloop_K1) when the netlist holds the extracted core.
proc simulate::extracted_names {text} {
    variable netlist
    if {![regexp -line {^\* core, extracted} [read $netlist]]} {
        return $text
    }
    return [regsub -all {\m(xcore)\.(x[A-Za-z0-9]+)\.([A-Za-z0-9]+)} $text {\1.\2_\3}]
}

proc simulate::write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

proc simulate::read {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return $text
}

# Errors that ngspice reports in its log without failing.
proc simulate::check_log {name log} {
    set text [read $log]
    if {[regexp -line {^(Error|ERROR|Fatal).*$|Timestep too small.*$|.*singular matrix.*$} $text found]} {
        error "$name: $found (see $log)"
    }
    return $text
}

# Run a deck in its own folder and return its log.
proc simulate::ngspice {name text folder} {
    file mkdir $folder
    write [file join $folder run.sp] $text
    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b run.sp > run.log 2>&1"} message]} {
        error "$name: ngspice failed: $message (see [file join $folder run.log])"
    }
    return [check_log $name [file join $folder run.log]]
}

# Start a deck in the background; simulate::finish waits for it.
proc simulate::start {name text folder} {
    variable running
    file mkdir $folder
    write [file join $folder run.sp] $text
    set pipe [open "|sh -c {cd '$folder' && exec ngspice -b run.sp > run.log 2>&1}" r]
    lappend running $pipe
    return [list $name $folder $pipe]
}

# End the runs still in the background, after a failure.
proc simulate::stop {} {
    variable running
    foreach pipe $running {
        foreach id [pid $pipe] {
            catch {exec kill $id}
        }
        catch {close $pipe}
    }
    set running {}
}

proc simulate::finish {job} {
    variable running
    lassign $job name folder pipe
    set running [lsearch -all -inline -not -exact $running $pipe]
    ::read $pipe
    if {[catch {close $pipe} message]} {
        error "$name: ngspice failed: $message (see [file join $folder run.log])"
    }
    return [check_log $name [file join $folder run.log]]
}

# Compile the model with the phase generator's RTL. The RTL's own file list
# (rtl/files.f) is used when it exists, else rtl/phasegen_logic.sv, and
# SUGAR_LIFT_RTL may name other files in place of either.
proc simulate::build {folder} {
    variable root
    file mkdir $folder
    if {[info exists ::env(SUGAR_LIFT_RTL)]} {
        set rtl $::env(SUGAR_LIFT_RTL)
    } elseif {[file exists [file join $root rtl files.f]]} {
        set rtl [list -f [file join $root rtl files.f]]
    } else {
        set rtl [list [file join $root rtl phasegen_logic.sv]]
    }
    # A file list names its files from the project's root.
    set image [file join [file normalize $folder] model.vvp]
    set here [pwd]
    cd $root
    set failed [catch {exec iverilog -g2012 -o $image {*}$rtl \
            [file join $root model sugar_lift.sv] [file join $root model run.sv] 2>@1} message]
    cd $here
    if {$failed} {
        error "the model does not compile: $message"
    }
    return $image
}

# Run the model; plusargs is a dict. Returns its output.
proc simulate::model {image folder plusargs} {
    set arguments {}
    dict for {name value} $plusargs {
        lappend arguments "+$name=$value"
    }
    set here [pwd]
    cd $folder
    set failed [catch {exec vvp -n $image {*}$arguments 2>@1} output]
    cd $here
    if {$failed || [regexp -line {^(FATAL|ERROR|VVP ERROR).*$} $output found]} {
        error "the model failed: [expr {$failed ? $output : $found}]"
    }
    return $output
}
