# Phase generator logic in Icarus: the reset test and the sequence bench around the model
#   tclsh benches/logic.tcl                 both, on the RTL
#   tclsh benches/logic.tcl gate NETLIST    the reset test on a netlist of kit cells, with the kit's models
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

# Compile the listed sources with a bench and run it, returning what it printed.
proc simulate {name sources {arguments {}}} {
    global work
    set image [file join $work $name.vvp]
    file delete $image
    exec iverilog -g2012 -o $image {*}$sources 2>@1
    return [exec vvp -n $image {*}$arguments 2>@1]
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

# sequence bench, the RTL driving the model through enable, start-up, load steps and re-enable
# The model's parameters are round typical values from tests/cases, so the bench needs no
# analog run and its decisions are the same on every machine.
proc sequence_test {sources} {
    set arguments [list +params=tests/cases/logic_params.txt +seed=1 +iload_ua=25]
    set output [simulate logic_sequence [list {*}$sources model/sugar_lift.sv \
        benches/logic_sequence.sv] $arguments]
    foreach line [split $output \n] {
        if {![regexp {^\w+ = } $line]} {
            puts $line
        }
    }
    set failures [figure $output failures]
    puts "failures = $failures"
}

if {[catch {
    if {[lindex $argv 0] eq "gate"} {
        if {[llength $argv] != 2 || ![file exists [lindex $argv 1]]} {
            error "usage: tclsh benches/logic.tcl gate NETLIST, with an existing netlist"
        }
        reset_test [gate_sources [file normalize [lindex $argv 1]]]
    } else {
        reset_test [rtl_sources]
        sequence_test [rtl_sources]
    }
} message]} {
    puts stderr "logic bench: $message"
    exit 1
}
