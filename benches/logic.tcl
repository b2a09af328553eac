# Phase generator logic in Icarus: the reset test
#   tclsh benches/logic.tcl                 on the RTL
#   tclsh benches/logic.tcl gate NETLIST    on a netlist of kit cells, with the kit's models
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

# Compile the listed sources with a bench and run it, returning what it printed.
proc simulate {name sources} {
    global work
    set image [file join $work $name.vvp]
    file delete $image
    exec iverilog -g2012 -o $image {*}$sources 2>@1
    return [exec vvp -n $image 2>@1]
}

# The value of one "name = number" line, which must be there exactly once.
proc figure {text name} {
    set values [regexp -all -inline -line "^$name = (\\d+)\$" $text]
    if {[llength $values] != 2} {
        error "no single line '$name = N' in the output of the bench"
    }
    return [lindex $values 1]
}

proc rtl_sources {} {
    set sources {}
    set list [open rtl/files.f]
    foreach line [split [read $list] \n] {
        if {[string trim $line] ne ""} {
            lappend sources [string trim $line]
        }
    }
    close $list
    return $sources
}

# The kit's functional models, without timing, for a netlist from the flow
proc gate_sources {netlist} {
    global env
    set models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    return [list -DFUNCTIONAL -DUNIT_DELAY=#1 [file join $models primitives.v] \
        [file join $models sky130_fd_sc_hd.v] $netlist]
}

# reset test, every output known from reset on
proc reset_test {sources} {
    set output [simulate logic_reset [list {*}$sources benches/logic_reset.sv]]
    foreach line [split $output \n] {
        if {![regexp {^\w+ = } $line]} {
            puts $line
        }
    }
    set unknown [figure $output unknown_outputs]
    puts "unknown_outputs = $unknown"
}

if {[catch {
    if {[lindex $argv 0] eq "gate"} {
        if {[llength $argv] != 2 || ![file exists [lindex $argv 1]]} {
            error "usage: tclsh benches/logic.tcl gate NETLIST, with an existing netlist"
        }
        reset_test [gate_sources [file normalize [lindex $argv 1]]]
    } else {
        reset_test [rtl_sources]
    }
} message]} {
    puts stderr "logic bench: $message"
    exit 1
}
