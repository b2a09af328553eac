# Reader of the project's SPICE cells, flattened to device instances

namespace eval netlist {}

# subcircuits of one file, as name -> {ports {...} instances {{name nets model params} ...}}
proc netlist::read_file {path {subckts {}}} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle

    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set original [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .include {
                set name [string trim [lindex $original 1] {"'}]
                set subckts [read_file [file join [file dirname $path] $name] $subckts]
            }
            .subckt {
                set current [lindex $original 1]
                dict set subckts $current ports [lrange $original 2 end]
                dict set subckts $current instances {}
            }
            .ends { set current "" }
            x* {
                if {$current eq ""} continue
                set nets {}
                set params {}
                foreach word [lrange $original 1 end] {
                    if {[string first = $word] > 0} {
                        lassign [split $word =] key value
                        dict set params [string tolower $key] $value
                    } else {
                        lappend nets $word
                    }
                }
                set model [lindex $nets end]
                set nets [lrange $nets 0 end-1]
                set record [list [lindex $original 0] $nets $model $params]
                dict with subckts $current { lappend instances $record }
            }
            default {
                if {$current ne ""} {
                    error "$path: element outside the kit's devices: $line"
                }
            }
        }
    }
    return $subckts
}

# leaf devices of one subcircuit, keyed by leaf instance name, nets named from the top
# Inner nets of a child become CHILD/NET, the spelling of a flattened extraction.
proc netlist::flatten {subckts top {prefix ""} {map {}}} {
    set devices {}
    set ports [dict get $subckts $top ports]
    foreach {name nets model params} [join [dict get $subckts $top instances]] {
        set outer {}
        foreach net $nets {
            if {[dict exists $map $net]} {
                lappend outer [dict get $map $net]
            } elseif {$prefix eq ""} {
                lappend outer $net
            } else {
                lappend outer "$prefix/$net"
            }
        }
        if {[dict exists $subckts $model]} {
            set childmap {}
            foreach port [dict get $subckts $model ports] net $outer {
                dict set childmap $port $net
            }
            set childprefix [expr {$prefix eq "" ? $name : "$prefix/$name"}]
            foreach {leaf record} [flatten $subckts $model $childprefix $childmap] {
                if {[dict exists $devices $leaf]} {
                    error "instance name $leaf is used twice"
                }
                dict set devices $leaf $record
            }
        } else {
            if {[dict exists $devices $name]} {
                error "instance name $name is used twice"
            }
            dict set devices $name [dict create nets $outer model $model params $params]
        }
    }
    return $devices
}

# pin order of the kit's standard cells
proc netlist::cell_pins {path names} {
    set pins {}
    set handle [open $path]
    while {[gets $handle line] >= 0} {
        if {![string match -nocase ".subckt sky130_fd_sc_hd__*" $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 1] in $names} {
            dict set pins [lindex $words 1] [lrange $words 2 end]
        }
    }
    close $handle
    foreach name $names {
        if {![dict exists $pins $name]} { error "no subcircuit $name in $path" }
    }
    return $pins
}
