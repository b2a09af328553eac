# Phase generator logic through the OpenROAD flow for sky130hd, and its figures
#   tclsh flow/flow.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root measure flow.tcl]

set work [file join $root build flow]
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work PROJECT_ROOT=$root NUM_CORES=1]

# The flow's make rebuilds only what is out of date, so every run starts from nothing.
file delete -force $work
file mkdir $work
set start [clock seconds]
if {[catch {exec {*}$make finish > [file join $work make.log] 2>@1}]} {
    puts stderr "flow: the OpenROAD flow failed, see build/flow/make.log"
    exec tail -20 [file join $work make.log] >@ stderr
    exit 1
}

# folders and corners as the flow sets them
set settings [dict create]
foreach line [split [exec {*}$make -s print-RESULTS_DIR print-LOG_DIR print-CORNERS \
        print-SLOW_LIB_FILES print-FAST_LIB_FILES] \n] {
    if {[regexp {^(\w+): (.*)$} $line -> name value]} {
        dict set settings $name [string trim $value]
    }
}
set corners [dict get $settings CORNERS]

# timing at each corner on the routed database
set report [file join $work timing.rpt]
foreach corner $corners {
    set libraries [dict get $settings [string toupper $corner]_LIB_FILES]
    if {[llength $libraries] != 1} {
        puts stderr "flow: corner $corner must have exactly one Liberty file"
        exit 1
    }
    set env(FLOW_CORNER) $corner
    set env(FLOW_LIB) $libraries
    set env(FLOW_RESULTS) [dict get $settings RESULTS_DIR]
    set env(FLOW_REPORT) $report
    if {[catch {exec openroad -no_init -exit [file join $root flow timing.tcl] \
            > [file join $work timing_$corner.log] 2>@1}]} {
        puts stderr "flow: timing at corner $corner failed, see build/flow/timing_$corner.log"
        exit 1
    }
}
set elapsed [expr {[clock seconds] - $start}]

# reset test on the routed netlist
# The flow's figures stand only for a netlist that still comes out of reset, so an unknown
# output here fails the run.
set netlist [file join [dict get $settings RESULTS_DIR] 6_final.v]
if {[catch {exec tclsh [file join $root benches logic.tcl] gate $netlist 2>@1} reset]
        || ![regexp -line {^unknown_outputs = (\d+)$} $reset -> unknown]} {
    puts stderr "flow: the reset test on the routed netlist did not run\n$reset"
    exit 1
}
if {$unknown > 0} {
    puts stderr "flow: $unknown unknown outputs in the reset test on the routed netlist"
    exit 1
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {[catch {
    set figures [flow::figures [slurp $report] \
        [slurp [file join [dict get $settings LOG_DIR] 5_2_route.log]] $corners]
} message]} {
    puts stderr "flow: $message"
    exit 1
}
puts "flow and timing took $elapsed s"
puts "gate_unknown_outputs = $unknown"
dict for {name value} $figures {
    puts "$name = $value"
}
