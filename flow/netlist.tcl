# Writes cells/phasegen.spice from the flow's routed netlist and the hand-written timing stage
#   tclsh flow/netlist.tcl         (after tclsh flow/flow.tcl)
#   tclsh flow/netlist.tcl check   fails if the committed file differs from a fresh one
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set results [file join $root build flow results sky130hd phasegen base]
set verilog [file join $results 6_final.v]
set spef [file join $results 6_final.spef]
set timing [file join $root cells phasegen_timing.spice]
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set committed [file join $root cells phasegen.spice]
set check [expr {[lindex $argv 0] eq "check"}]
set output [expr {$check ? [file join $root build flow phasegen.spice] : $committed}]

# logic ports onto the phase generator's nets
set port_nets {clk clk_buf en EN dec DEC ena ENA pha PHA phb PHB}

# Wiring outside the logic block, to the core and the doubler, estimated as before.
set outside_loads {EN 2f DEC 2f ENA 5f PHA 5f PHB 5f}

# Nets that the phase bench probes, named after the clock-gate pin that they feed, because
# the flow gives them its own names (and clones the clock inverter, one copy a gate).
set probe_nets {
    {cgwait GATE wait_done_n}
    {cgflag GATE flag_n}
    {cgflag CLK clk_n}
}

proc slurp {path} {
    if {![file exists $path]} {
        error "$path is missing; run tclsh flow/flow.tcl first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A Verilog name as a SPICE node or instance name: count[0] becomes count0.
proc spice_name {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    set name [string map {\\ ""} $name]
    regsub -all {\[(\d+)\]} $name {\1} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# kit cells: pin order of the SPICE subcircuits, and each pin's direction
set pin_order [dict create]
set text [regsub -all {\n\+} [slurp [file join $kit spice sky130_fd_sc_hd.spice]] " "]
foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set pin_order $cell [regexp -all -inline {\S+} $pins]
    }
}
set outputs [dict create]
set cell ""
foreach line [split [slurp [file join $kit verilog sky130_fd_sc_hd__blackbox.v]] \n] {
    if {[regexp {^\s*module\s+(\w+)} $line -> cell]} {
        dict set outputs $cell {}
    } elseif {$cell ne "" && [regexp {^\s*output\s+(\w+)} $line -> pin]} {
        dict lappend outputs $cell $pin
    }
}
set supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}

# routed netlist
set text [slurp $verilog]
if {![regexp {module phasegen_logic\s*\((.*?)\);(.*?)endmodule} $text -> ports body]} {
    error "$verilog holds no module phasegen_logic"
}
set aliases [dict create]
set instances {}
foreach statement [split $body \;] {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq "" || [regexp {^(input|output|wire) } $statement]} {
        continue
    }
    if {[regexp {^assign (\S+) = (\S+)$} $statement -> target source]} {
        dict set aliases [spice_name $source] [spice_name $target]
        continue
    }
    if {![regexp {^(sky130_fd_sc_hd__\w+) (\\\S+ |\S+) ?\((.*)\)$} $statement -> cell name connections]} {
        error "cannot read this statement of $verilog: $statement"
    }
    if {![dict exists $pin_order $cell]} {
        error "$cell is not a cell of the kit's SPICE library"
    }
    set pins [dict create]
    foreach {whole pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $connections] {
        if {[string trim $net] eq "" || [regexp {'} $net]} {
            error "pin $pin of $name is tied to '$net', which has no SPICE net"
        }
        dict set pins $pin [spice_name $net]
    }
    lappend instances [list $cell [spice_name $name] $pins]
}

# net names: ports, aliases, then the probed nets
set rename [dict create {*}$port_nets]
dict for {source target} $aliases {
    dict set rename $source [expr {[dict exists $rename $target] ? [dict get $rename $target] : $target}]
}
foreach probe $probe_nets {
    lassign $probe instance pin name
    set found 0
    foreach entry $instances {
        lassign $entry cell inst pins
        if {$inst eq $instance && [dict exists $pins $pin]} {
            set net [dict get $pins $pin]
            if {[dict exists $rename $net]} {
                error "net $net on $instance/$pin is a port and cannot be named $name"
            }
            dict set rename $net $name
            set found 1
        }
    }
    if {!$found} {
        error "no pin $instance/$pin in the routed netlist"
    }
}
proc net {name} {
    global rename
    return [expr {[dict exists $rename $name] ? [dict get $rename $name] : $name}]
}

# instance lines, with cells that have no signal pin (taps, fills, decaps) left out
set lines {}
set nets [dict create]
set count 0
foreach entry $instances {
    lassign $entry cell name pins
    set nodes {}
    set signals 0
    foreach pin [dict get $pin_order $cell] {
        if {[dict exists $supplies $pin]} {
            lappend nodes [dict get $supplies $pin]
        } elseif {[dict exists $pins $pin]} {
            set node [net [dict get $pins $pin]]
            lappend nodes $node
            dict set nets [string tolower $node] $node
            incr signals
        } elseif {$pin in [dict get $outputs $cell]} {
            lappend nodes ${name}_$pin
            incr signals
        } else {
            error "input $pin of $name ($cell) is not connected"
        }
    }
    if {$signals > 0} {
        lappend lines "x$name [join $nodes] $cell"
        incr count
    }
}

# wire loads from the flow's parasitics, summed over aliases
set text [slurp $spef]
if {![regexp -line {^\*C_UNIT 1 (PF|FF)$} $text -> unit]} {
    error "$spef has no capacitance unit of 1 PF or 1 FF"
}
set scale [expr {$unit eq "PF" ? 1000.0 : 1.0}]
set names [dict create]
foreach {whole index name} [regexp -all -inline -line {^\*(\d+) (\S+)$} $text] {
    dict set names *$index $name
}
set loads [dict create]
foreach {whole key value} [regexp -all -inline -line {^\*D_NET (\S+) (\S+)$} $text] {
    set name [expr {[dict exists $names $key] ? [dict get $names $key] : $key}]
    set node [net [spice_name $name]]
    if {![dict exists $nets [string tolower $node]]} {
        error "the parasitics name $name, which is no net of the routed netlist"
    }
    dict incr loads $node 0
    dict set loads $node [expr {[dict get $loads $node] + $scale * $value}]
}
if {[dict size $loads] == 0} {
    error "$spef holds no net"
}

# hand-written timing stage, copied in with its own net names
set text [slurp $timing]
if {![regexp {\.subckt phasegen_timing ([^\n]*)\n(.*)\.ends phasegen_timing} $text -> timing_ports timing_body]} {
    error "$timing holds no subcircuit phasegen_timing"
}
foreach line [split $timing_body \n] {
    if {[regexp {^[xXcC](\S+) (.*)$} $line]} {
        foreach node [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[dict exists $nets [string tolower $node]] && [string tolower $node] ni [string tolower $timing_ports]} {
                error "net $node of the timing stage is also a net of the logic"
            }
        }
    }
}

# every element name once
set elements [dict create]
foreach line [concat [split $timing_body \n] $lines] {
    if {[regexp {^([xXcCrRmM]\S*) } $line -> element]} {
        if {[dict exists $elements [string tolower $element]]} {
            error "element $element appears twice in the phase generator"
        }
        dict set elements [string tolower $element] 1
    }
}

set channel [open $output w]
puts $channel "* Generated by flow/netlist.tcl from the OpenROAD flow's routed netlist of rtl/phasegen_logic.sv and from cells/phasegen_timing.spice, not to be edited"
puts $channel ".subckt phasegen VDD VSS CLK EN DEC PHOS PHOSB PHL PHLB PHA PHB ENA"
puts $channel ""
puts $channel "* timing stages, hand-written"
puts $channel [string trim $timing_body]
puts $channel ""
puts $channel "* sequencing logic, $count cells from the flow"
foreach line [lsort $lines] {
    puts $channel $line
}
puts $channel ""
puts $channel "* wire loads of the logic, from the flow's parasitics"
foreach node [lsort [dict keys $loads]] {
    puts $channel [format "cwl_%s %s VSS %.2ff" $node $node [dict get $loads $node]]
}
puts $channel ""
puts $channel "* wiring outside the logic block, estimated"
foreach {node load} $outside_loads {
    puts $channel "cwo_$node $node VSS $load"
}
puts $channel ".ends phasegen"
close $channel
puts "wrote $output with $count logic cells"

if {$check && [slurp $output] ne [slurp $committed]} {
    puts stderr "cells/phasegen.spice differs from the one generated from the flow now (build/flow/phasegen.spice); run make netlists and commit it"
    exit 1
}
