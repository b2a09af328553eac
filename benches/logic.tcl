# Phase generator logic in Icarus: the reset test
#   tclsh benches/logic.tcl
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

# reset test, every output known from reset on
proc reset_test {} {
    set output [simulate logic_reset [list {*}[rtl_sources] benches/logic_reset.sv]]
    foreach line [split $output \n] {
        if {![regexp {^\w+ = } $line]} {
            puts $line
        }
    }
    set unknown [figure $output unknown_outputs]
    puts "unknown_outputs = $unknown"
}

if {[catch {reset_test} message]} {
    puts stderr "logic bench: $message"
    exit 1
}
