# sugar-lift core, drawn with the kit's device generators

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk [file join $::env(PDK_ROOT) sky130A]
set work [file join $root build layout]
file mkdir $work
source [file join $root layout netlist.tcl]
source [file join $root layout placement.tcl]

addpath [file join $pdk libs.ref sky130_fd_sc_hd mag]
addpath $work
snap internal

# Every length below is in Magic's internal unit of 5 nm.
set device_gap 80
set track_pitch 140
set track_half 16
set std_track_pitch 160
set trunk_pitch 160
set trunk_clearance 12
set channel_margin 70
set channel_min 400
# MIM plates keep 1.34 um from unrelated metal3, so their vias sit 2 um out
set cap_reach 400
set cap_margin 500

# schematic
set subckts [netlist::read_file [file join $root cells core.spice]]
set schematic [netlist::flatten $subckts core]
set ports [dict get $subckts core ports]
set kit_cells {}
dict for {name record} $schematic {
    set model [dict get $record model]
    if {[string match sky130_fd_sc_hd__* $model] && $model ni $kit_cells} {
        lappend kit_cells $model
    }
}
set cell_pins [netlist::cell_pins \
    [file join $pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] $kit_cells]

# placement covers the schematic exactly once
set placed {}
foreach row $rows {
    foreach item [lindex $row 1] {
        set item [string trimright $item ^]
        if {$item in {D T}} continue
        if {![dict exists $schematic $item]} { error "placed $item is not in the schematic" }
        if {$item in $placed} { error "$item is placed twice" }
        lappend placed $item
    }
}
dict for {name record} $schematic {
    if {$name ni $placed} { error "$name of the schematic is not placed" }
}

load core -silent
snap internal

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
proc pad {layer x y size} {
    set h [expr {$size / 2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# shapes of a saved cell in internal units; Magic writes a cell on the lambda grid without a
# magscale line, in lambda
proc read_mag {path} {
    set shapes {}
    set layer ""
    set scale 2
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {2 * $numerator / $denominator}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[string match "rect *" $line] && $layer ne "checkpaint"} {
            dict lappend shapes $layer [lmap value [lrange $line 1 4] {expr {$value * $scale}}]
        }
    }
    close $handle
    return $shapes
}

proc overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}
proc union {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach b $boxes {
        lassign $b a b2 c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b2)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]
}

# one generated cell for every model and size, with its bounding box and terminal metal
set generated {}
proc device_cell {model params} {
    global generated work
    set w [dict get $params w]
    set l [dict get $params l]
    switch -glob -- $model {
        sky130_fd_pr__?fet_01v8* {
            set generator $model
            set values [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 1]
        }
        sky130_fd_pr__res_high_po {
            # A line longer than 40 um is folded into an even number of segments, so both
            # ends come out at the bottom. Magic extracts the folded line (3.97 - 0.1375 nx) um
            # short of its drawn length (fitted for 4 and 8 segments), which the segments make up.
            set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
            set segments [expr {$l > 40 ? 2 * int(ceil($l / 80.0)) : 1}]
            set shortfall [expr {$segments > 1 ? 3.97 - 0.1375 * $segments : 0}]
            set length [expr {round(($l + $shortfall) / $segments / 0.005) * 0.005}]
            set values [list w $w l [format %.3f $length] m 1 nx $segments snake 1 guard 0]
        }
        sky130_fd_pr__cap_mim_m3_1 {
            set generator $model
            set values [list w $w l $l nx 1 ny 1]
        }
        default { error "no generator for $model" }
    }
    set name [string map {sky130_fd_pr__ "" . p} "${model}_w${w}_l${l}"]
    if {[dict exists $generated $name]} { return $name }

    set values [dict merge [sky130::${generator}_defaults] $values]
    cellname create $name
    pushstack $name
    sky130::${generator}_draw $values
    property library sky130
    property gencell $generator
    property parameters $values
    save [file join $work $name]
    set shapes [read_mag [file join $work $name.mag]]

    popstack

    set all {}
    dict for {layer boxes} $shapes { lappend all {*}$boxes }
    set info [dict create bbox [union $all] kind [lindex [split $model _] end]]
    if {[string match *fet* $model]} {
        set contacts [dict get $shapes viali]
        set gate {}
        set diffusion {}
        foreach contact $contacts {
            set is_gate 0
            foreach poly [dict get $shapes polycont] {
                if {[overlaps $contact $poly]} { set is_gate 1 }
            }
            if {$is_gate} { lappend gate $contact } else { lappend diffusion $contact }
        }
        if {[llength $gate] != 1 || [llength $diffusion] != 2} {
            error "$name: unexpected terminals"
        }
        set diffusion [lsort -integer -index 0 $diffusion]
        set terminals {}
        foreach role {d g s} contact [list [lindex $diffusion 0] $gate [lindex $diffusion 1]] {
            set metal {}
            foreach box [dict get $shapes metal1] {
                if {[overlaps $box [lindex $contact 0]] || [overlaps $box $contact]} {
                    lappend metal $box
                }
            }
            dict set terminals $role [union [concat $metal [list [join $contact]]]]
        }
        dict set info terminals $terminals
        dict set info kind mos
    } elseif {[string match *res* $model]} {
        # ends in the order of the netlist's nets: the lower end first, or the left one
        lassign [dict get $info bbox] bx1 by1 bx2 by2
        # The folded line comes without metal on its ends. They get the contacts of a straight
        # line when placed (mcon inset into each poly contact, metal1 over it).
        set ends {}
        if {![dict exists $shapes viali]} {
            foreach end [dict get $shapes xpolycontact] {
                lassign $end x1 y1 x2 y2
                lappend ends [list [expr {$x1 + 10}] [expr {$y1 + 5}] [expr {$x2 - 10}] [expr {$y2 - 5}]]
            }
            dict set shapes viali $ends
            dict set shapes metal1 $ends
        }
        dict set info ends [dict get $shapes xpolycontact]
        dict set info bare [expr {[llength $ends] > 0}]
        set contacts [lsort -integer -index 1 [dict get $shapes viali]]
        if {[llength $contacts] != 2} { error "$name: unexpected terminals" }
        if {[lindex $contacts 0 1] == [lindex $contacts 1 1]} {
            set contacts [lsort -integer -index 0 $contacts]
        }
        set terminals {}
        foreach role {n p} contact $contacts {
            set metal [list $contact]
            foreach box [dict get $shapes metal1] {
                if {[overlaps $box $contact]} { lappend metal $box }
            }
            set box [union $metal]
            set side [expr {[lindex $box 1] + [lindex $box 3] > $by1 + $by2 ? "up" : "down"}]
            dict set terminals $role [list {*}$box $side]
        }
        dict set info terminals $terminals
        dict set info folded [expr {[lindex [dict get $terminals n] 4] eq [lindex [dict get $terminals p] 4]}]
        dict set info kind res
    } else {
        dict set info kind cap
        dict set info plate [union [dict get $shapes metal3]]
        dict set info contact [union [dict get $shapes via3]]
        dict set info top [union [dict get $shapes mimcapcontact]]
    }
    dict set generated $name $info
    return $name
}

# substrate and well taps
proc tap_cell {type} {
    set name tap_$type
    if {$type eq "p"} {
        set diff psubdiff; set contact psubdiffcont
    } else {
        set diff nsubdiff; set contact nsubdiffcont
    }
    cellname create $name
    pushstack $name
    rect $diff -29 -100 29 100
    rect $contact -17 -60 17 60
    rect locali -17 -76 17 76
    rect viali -17 -50 17 50
    rect metal1 -23 -62 23 62
    popstack
    return $name
}
dict set generated tap_p [dict create bbox {-29 -100 29 100} kind tap terminals {t {-23 -62 23 62}}]
dict set generated tap_n [dict create bbox {-29 -100 29 100} kind tap terminals {t {-23 -62 23 62}}]
tap_cell p
tap_cell n

# kit cell pins, one label spot each, near the middle of the cell
proc kit_pins {cell} {
    global pdk
    set path [file join $pdk libs.ref sky130_fd_sc_hd mag $cell.mag]
    set pins {}
    set bbox {}
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^flabel locali s (\d+) (\d+) (\d+) (\d+) .* (\S+)$} $line -> x1 y1 x2 y2 pin]} {
            set score [expr {abs(($y1 + $y2) / 2 - 238) * 1000 - $x1}]
            if {![dict exists $pins $pin] || $score < [lindex [dict get $pins $pin] 0]} {
                dict set pins $pin [list $score $x1 $y1 $x2 $y2]
            }
        }
        if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            set bbox [list $a $b $c $d]
        }
    }
    close $handle
    set result {}
    dict for {pin spot} $pins {
        lassign $spot score x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        set yc [expr {min(max(($y1 + $y2) / 2, 108), 436)}]
        dict set result $pin [list $xc $yc]
    }
    # The only label of this output sits on the rail side of its bar, so its via goes on the
    # bar and its stub leaves midway between the C and B pins.
    if {$cell eq "sky130_fd_sc_hd__nand3_1"} { dict set result Y {121 108 140} }
    return [list $bbox $result]
}

# rows: resolve every item to a device with its nets
proc resolve {kind items} {
    global schematic
    set resolved {}
    set previous {}
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {$item eq "T"} {
            lappend resolved [list tap [expr {$kind eq "pmos" ? "tap_n" : "tap_p"}] \
                [expr {$kind eq "pmos" ? "VDD" : "VSS"}] {}]
            continue
        }
        if {$item eq "D"} {
            # a dummy copies the nearest device of the row, every terminal on its rail
            set near ""
            for {set k 1} {$near eq ""} {incr k} {
                foreach j [list [expr {$i + $k}] [expr {$i - $k}]] {
                    set other [lindex $items $j]
                    set other [string trimright $other ^]
                    if {$near eq "" && $other ni {D T ""}} { set near $other }
                }
                if {$k > $count} { error "dummy with no device in its row" }
            }
            set record [dict get $schematic $near]
            set rail [expr {[string match *pfet* [dict get $record model]] ? "VDD" : "VSS"}]
            set cell [device_cell [dict get $record model] [dict get $record params]]
            lappend resolved [list dummy $cell [list $rail $rail $rail $rail] {}]
            continue
        }
        set raised [string match *^ $item]
        set item [string trimright $item ^]
        set record [dict get $schematic $item]
        set model [dict get $record model]
        if {[string match sky130_fd_sc_hd__* $model]} {
            lappend resolved [list kit $model [dict get $record nets] $item]
        } else {
            set cell [device_cell $model [dict get $record params]]
            set nets [dict get $record nets]
            if {[string match *res* $model] && ![dict get $::generated $cell folded]} {
                # A resistor string runs up and down the row like a serpentine, so every
                # inner node joins two neighbouring ends on the same side.
                lassign $nets first second body
                lassign $previous top bottom
                if {$first eq $bottom || $second eq $top} {
                    set nets [list $second $first $body]
                } elseif {$first ne $top && $second ne $bottom && !$raised} {
                    set nets [list $second $first $body]
                }
                set previous [lrange $nets 0 1]
            }
            lappend resolved [list device $cell $nets $item]
        }
    }
    return $resolved
}

# terminal list of one placed item: {net xcenter width yedge direction}
proc item_terminals {entry x y flip} {
    global generated cap_reach
    lassign $entry type cell nets name
    set info [dict get $generated $cell]
    set result {}
    switch [dict get $info kind] {
        mos {
            set sign [expr {$flip ? -1 : 1}]
            foreach role {d g s} net [lrange $nets 0 2] {
                lassign [dict get $info terminals $role] x1 y1 x2 y2
                set xc [expr {$x + $sign * ($x1 + $x2) / 2}]
                if {$role eq "g"} {
                    lappend result [list $net $xc 46 [expr {$y + $y1}] down]
                } else {
                    lappend result [list $net $xc 46 [expr {$y + $y2}] up]
                }
            }
        }
        res {
            # an unfolded line has its first net at the top
            set roles [expr {[dict get $info folded] ? {n p} : {p n}}]
            foreach role $roles net [lrange $nets 0 1] {
                lassign [dict get $info terminals $role] x1 y1 x2 y2 side
                set xc [expr {$x + ($x1 + $x2) / 2}]
                if {$side eq "up"} {
                    lappend result [list $net $xc 46 [expr {$y + $y2}] up]
                } else {
                    lappend result [list $net $xc 46 [expr {$y + $y1}] down]
                }
            }
        }
        tap {
            lappend result [list $nets $x 46 [expr {$y + 62}] up]
        }
        cap {
            lassign [dict get $info plate] px1 py1 px2 py2
            set sign [expr {$flip ? -1 : 1}]
            set ypad [expr {$y + $py1 + 100}]
            lappend result [list [lindex $nets 0] [expr {$x + $sign * ($px1 - $cap_reach)}] 46 [expr {$ypad - 40}] down]
            lappend result [list [lindex $nets 1] [expr {$x + $sign * ($px2 + $cap_reach)}] 46 [expr {$ypad - 40}] down]
        }
    }
    return $result
}

# cap plates: the top plate leaves on metal4 over the edge of the bottom plate, away from the
# generator's metal4 strip, which carries the bottom plate
proc cap_wiring {cell x y flip} {
    global generated cap_reach
    set info [dict get $generated $cell]
    lassign [dict get $info plate] px1 py1 px2 py2
    lassign [dict get $info contact] cx1 cy1 cx2 cy2
    lassign [dict get $info top] tx1 ty1 tx2 ty2
    set sign [expr {$flip ? -1 : 1}]
    set ypad [expr {$y + $py1 + 100}]
    set top [expr {$x + $sign * ($px1 - $cap_reach)}]
    set bottom [expr {$x + $sign * ($px2 + $cap_reach)}]
    rect metal4 [expr {$x + $sign * ($tx1 + 40)}] [expr {$ypad - 40}] $top [expr {$ypad + 40}]
    foreach layer {via3 via2 via1} { pad $layer $top $ypad 80 }
    pad metal3 $top $ypad 100
    rect metal4 [expr {$x + $sign * $cx1}] [expr {$ypad - 40}] $bottom [expr {$ypad + 40}]
    foreach layer {via3 via2 via1} { pad $layer $bottom $ypad 80 }
    pad metal3 $bottom $ypad 100
}

# Net classes for the order of tracks in a channel: the matched nets run nearest the devices,
# the supplies next as a shield, and the clocks and logic farthest away.
set matched {Y1 Y2 xcomp/G1 xcomp/G2 xcomp/L1 xcomp/L2 xloop/O1 xloop/O2 xloop/H1 xloop/H2 xloop/K1 xloop/K2}
set clocks {PHOS PHOSB PHL PHLB ENA DEC xcomp/ISO xcomp/ISOB xcomp/EQ xcomp/EQB xcomp/PHLD
    xcomp/PD0 xcomp/WE xcomp/SN xcomp/RN xcomp/DECB xloop/ENAB xcomp/LT xcomp/DS1 xcomp/DS2
    xcomp/WS1 xcomp/WS2 xcomp/WR1 xcomp/WR2 xcomp/KS1 xcomp/KS2}
proc net_class {net} {
    global matched clocks
    if {$net in $matched} { return 0 }
    if {$net in {VDD VSS}} { return 1 }
    if {$net in $clocks} { return 3 }
    return 2
}
# The two nets of a pair take turns nearest the devices, from one channel to the next.
proc track_order {nets turn} {
    set keyed {}
    set index 0
    foreach net $nets {
        set rank [lsearch -exact $::matched $net]
        if {$rank >= 0 && $turn % 2} { set rank [expr {$rank ^ 1}] }
        lappend keyed [list [net_class $net] $rank $index $net]
        incr index
    }
    set result {}
    foreach item [lsort -command compare_tracks $keyed] { lappend result [lindex $item 3] }
    return $result
}
# an empty track after every matched net gives both nets of a pair the same neighbours
proc spaced {nets} {
    set result {}
    set previous 2
    foreach net $nets {
        set class [net_class $net]
        if {$previous == 0} { lappend result - }
        lappend result $net
        set previous $class
    }
    return $result
}
# A VSS shield track goes between a matched net and a clocked net of the same channel, in place
# of the empty track where there is one. Otherwise the clocked track ends up beside one net of a
# pair only, and its edge at the latch instant acts as a latch offset.
proc shielded {sequence} {
    set result {}
    set pending {}
    set last ""
    foreach item $sequence {
        lassign $item group net
        if {$net eq "-"} {
            lappend pending $item
            continue
        }
        set class [net_class $net]
        if {$last ne "" && [lsort -integer [list $last $class]] eq {0 3}} {
            set spacer [lsearch -exact -index 1 $pending -]
            if {$spacer >= 0} {
                lset pending $spacer 1 =
            } else {
                set pending [linsert $pending 0 [list [lindex $result end 0] =]]
            }
        }
        lappend result {*}$pending $item
        set pending {}
        set last $class
    }
    concat $result $pending
}
proc compare_tracks {a b} {
    foreach i {0 1 2} {
        set d [expr {[lindex $a $i] - [lindex $b $i]}]
        if {$d != 0} { return $d }
    }
    return 0
}

# first pass: items, sizes and the nets that leave each row upward and downward
set layout_rows {}
foreach row $rows {
    lassign $row kind items options
    set entries [resolve $kind $items]
    set widths {}
    set height 0
    foreach entry $entries {
        lassign $entry type cell
        if {$type eq "kit"} {
            lassign [kit_pins $cell] bbox
            lappend widths [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
            set height 544
        } else {
            lassign [dict get $generated $cell bbox] x1 y1 x2 y2
            set margin [expr {[dict get $generated $cell kind] eq "cap" ? $cap_margin : 0}]
            lappend widths [expr {$x2 - $x1 + $device_gap + 2 * $margin}]
            set height [expr {max($height, $y2 - $y1)}]
        }
    }
    lappend layout_rows [dict create kind $kind entries $entries widths $widths height $height \
        ring [expr {"ring" in $options}]]
}

# kit cell row: taps between every pair of cells keep neighbouring pins apart
proc kit_row_items {entries} {
    set result [list [list kittap sky130_fd_sc_hd__tapvpwrvgnd_1 {} {}]]
    foreach entry $entries {
        lappend result $entry [list kittap sky130_fd_sc_hd__tapvpwrvgnd_1 {} {}]
    }
    return $result
}

# origin and orientation of every item of a transistor, resistor or MIM row, from its left end
# The right half is drawn as the mirror image of the left, and the first MIM faces its partner.
proc row_origins {row} {
    global generated device_gap cap_margin
    set widths [dict get $row widths]
    set width 0
    foreach w $widths { incr width $w }
    set x [expr {-$width / 2}]
    set result {}
    set index 0
    foreach entry [dict get $row entries] w $widths {
        lassign $entry type cell
        lassign [dict get $generated $cell bbox] x1 y1 x2 y2
        set kind_of [dict get $generated $cell kind]
        set centre [expr {$x + $w / 2}]
        set flip [expr {($kind_of eq "cap" && $index == 0) || ($kind_of eq "mos" && $centre > 0)}]
        set margin [expr {$kind_of eq "cap" ? $cap_margin : 0}]
        set xo [expr {($flip ? $x + $x2 : $x - $x1) + $device_gap / 2 + $margin}]
        lappend result [list $entry $xo [expr {-$y1}] $flip]
        incr x $w
        incr index
    }
    return [list [expr {-$width / 2}] $x $result]
}
proc near {these those} {
    foreach a $these {
        foreach b $those {
            if {abs($a - $b) < 92} { return 1 }
        }
    }
    return 0
}

# tracks shared by a channel's two halves, lowest first, for nets offered in the given order
proc share_tracks {order both below above} {
    set shared {}
    foreach net $order {
        set highest 1
        set lowest 1
        foreach other $shared {
            if {[near [dict get $below $net] [dict get $above $other]]} { set highest 0 }
            if {[near [dict get $below $other] [dict get $above $net]]} { set lowest 0 }
        }
        if {$highest} {
            lappend shared $net
        } elseif {$lowest && [net_class $net] != 0} {
            set shared [linsert $shared 0 $net]
        }
    }
    # the two nets of a pair share their tracks together or not at all
    foreach net $shared {
        if {[net_class $net] == 0 && [partner_of $net] in $both && [partner_of $net] ni $shared} {
            set shared [lsearch -all -inline -not -exact $shared $net]
        }
    }
    return $shared
}
proc partner_of {net} { lindex $::matched [expr {[lsearch -exact $::matched $net] ^ 1}] }
proc pair_complete {shared both} {
    foreach net $both {
        if {[net_class $net] == 0 && $net ni $shared} { return 0 }
    }
    return 1
}
# turn that puts the first net of the channel's first pair on top less often than so far
set pair_lower {}
proc pair_turn {both} {
    foreach net $both {
        if {[net_class $net] == 0 && [lsearch -exact $::matched $net] % 2 == 0} {
            set below [expr {[dict exists $::pair_lower [list $net 1]] ? [dict get $::pair_lower [list $net 1]] : 0}]
            set above [expr {[dict exists $::pair_lower [list $net 0]] ? [dict get $::pair_lower [list $net 0]] : 0}]
            return [expr {$below > $above ? 1 : 0}]
        }
    }
    return 0
}

# second pass: placement, row by row from the kit cell row upward
set terminals_by_row {}
set y 0
set row_box {}
set row_tracks {}
set shields {}
set row_kind {}
set row_index 0
foreach row $layout_rows {
    set kind [dict get $row kind]
    set entries [dict get $row entries]
    set terminals {}
    if {$kind eq "std"} {
        set entries [kit_row_items $entries]
        set width 0
        foreach entry $entries {
            lassign [kit_pins [lindex $entry 1]] bbox
            incr width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
        }
        set x [expr {-($width / 2 / 46) * 46}]
        set row_left $x
        foreach entry $entries {
            lassign $entry type cell nets name
            lassign [kit_pins $cell] bbox pins
            set instance [getcell $cell child 0 0 parent $x $y]
            if {$type eq "kit"} {
                select cell $instance
                identify $name
                set order [dict get $cell_pins $cell]
                set spots {}
                foreach pin $order net $nets {
                    if {$pin in {VGND VNB VPB VPWR}} continue
                    lassign [dict get $pins $pin] xc yc xstub
                    if {$xstub eq ""} { set xstub $xc }
                    lappend spots [list $net [expr {$x + $xc}] [expr {$y + $yc}] [expr {$x + $xstub}]]
                }
                foreach spot $spots {
                    lassign $spot net xc yc xs
                    pad viali $xc $yc 34
                    pad metal1 $xc $yc 64
                    pad via1 $xc $yc 64
                    # a pin with another pin straight above it leaves sideways into the tap cell
                    foreach other $spots {
                        if {abs([lindex $other 3] - $xs) < 74 && [lindex $other 2] > $yc} {
                            set xs [expr {$xc - 92}]
                        }
                    }
                    if {$xs != $xc} { rect metal2 $xs [expr {$yc - 32}] $xc [expr {$yc + 32}] }
                    lappend terminals [list $net $xs 28 $yc up]
                }
            }
            incr x [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
        }
        # rails reach the supply tracks at both ends of the row
        set left_tap [expr {$row_left + 46}]
        set right_tap [expr {$x - 46}]
        pad via1 $left_tap [expr {$y + 544}] 64
        pad via1 $right_tap $y 64
        lappend terminals [list VDD $left_tap 28 [expr {$y + 544}] up]
        lappend terminals [list VSS $right_tap 28 $y up]
        set top [expr {$y + 592}]
        dict set row_box $row_index [list $row_left $y $x $top]
    } else {
        lassign [row_origins $row] row_left x items
        foreach item $items {
            lassign $item entry xo yo flip
            lassign $entry type cell nets name
            set kind_of [dict get $generated $cell kind]
            set yo [expr {$y + $yo}]
            if {$flip} {
                set instance [getcell $cell h child 0 0 parent $xo $yo]
            } else {
                set instance [getcell $cell child 0 0 parent $xo $yo]
            }
            if {$name ne ""} {
                select cell $instance
                identify $name
            }
            if {[dict get $generated $cell kind] eq "cap"} { cap_wiring $cell $xo $yo $flip }
            if {$kind_of eq "res" && [dict get $generated $cell bare]} {
                foreach end [dict get $generated $cell ends] {
                    lassign $end x1 y1 x2 y2
                    rect locali [expr {$xo + $x1}] [expr {$yo + $y1}] [expr {$xo + $x2}] [expr {$yo + $y2}]
                    rect viali [expr {$xo + $x1 + 16}] [expr {$yo + $y1 + 17}] \
                        [expr {$xo + $x2 - 16}] [expr {$yo + $y2 - 17}]
                    rect metal1 [expr {$xo + $x1 + 10}] [expr {$yo + $y1 + 5}] \
                        [expr {$xo + $x2 - 10}] [expr {$yo + $y2 - 5}]
                }
            }
            lappend terminals {*}[item_terminals $entry $xo $yo $flip]
        }
        set top [expr {$y + [dict get $row height]}]
        dict set row_box $row_index [list $row_left $y $x $top]
        if {$kind eq "cap"} { set cap_box [list $row_left $y $x $top] }
        if {$kind eq "pmos"} {
            rect nwell [expr {$row_left - 40}] [expr {$y - 60}] [expr {$x + 40}] [expr {$top + 60}]
        }
    }
    dict set terminals_by_row $row_index $terminals

    # channel above: upward nets of this row, then downward nets of the next row
    set up {}
    foreach t $terminals {
        if {[lindex $t 4] eq "up" && [lindex $t 0] ni $up} { lappend up [lindex $t 0] }
    }
    set next [lindex $layout_rows [expr {$row_index + 1}]]
    set down {}
    if {$next ne ""} {
        foreach entry [dict get $next entries] {
            lassign $entry type cell nets
            if {$type ni {device dummy}} continue
            foreach terminal [item_terminals $entry 0 0 0] {
                lassign $terminal net xc width yedge direction
                if {$direction eq "down" && $net ni $down} { lappend down $net }
            }
        }
    }
    # A net that leaves both this row upward and the next row downward can share one track in
    # the middle of the channel, unless a stub to it would cross a stub of another shared net.
    set shared {}
    if {$kind ne "std" && $next ne ""} {
        set below {}
        foreach terminal $terminals {
            lassign $terminal net xc width yedge direction
            if {$direction eq "up"} { dict lappend below $net $xc }
        }
        set above {}
        foreach item [lindex [row_origins $next] 2] {
            lassign $item entry xo yo flip
            if {[lindex $entry 0] ni {device dummy}} continue
            foreach terminal [item_terminals $entry $xo 0 $flip] {
                lassign $terminal net xc width yedge direction
                if {$direction eq "down"} { dict lappend above $net $xc }
            }
        }
        set both {}
        foreach net $up { if {$net in $down} { lappend both $net } }
        # Each pair takes the order it has used less so far (or the other one while the two
        # stay within one of each other), so its nets share tracks equally often on top.
        set shared {}
        foreach turn [list [pair_turn $both] [expr {[pair_turn $both] + 1}]] {
            set shared [share_tracks [track_order $both $turn] $both $below $above]
            if {[pair_complete $shared $both]} break
        }
        foreach net $shared {
            if {[net_class $net] == 0 && [lsearch -exact $::matched $net] % 2 == 0} {
                set lower [expr {[lsearch -exact $shared $net] < [lsearch -exact $shared [partner_of $net]]}]
                dict incr ::pair_lower [list $net $lower]
            }
        }
    }
    set up [lmap net $up {expr {$net in $shared ? [continue] : $net}}]
    set down [lmap net $down {expr {$net in $shared ? [continue] : $net}}]
    set up [spaced [track_order $up $row_index]]
    set middle [spaced $shared]
    set down [spaced [track_order $down [expr {$row_index + 1}]]]
    if {$kind ne "std"} {
        set sequence {}
        foreach group {up middle} { foreach net [set $group] { lappend sequence [list $group $net] } }
        foreach net [lreverse $down] { lappend sequence [list down $net] }
        set sequence [shielded $sequence]
        foreach group {up middle down} {
            set $group [lmap item $sequence {expr {[lindex $item 0] eq $group ? [lindex $item 1] : [continue]}}]
        }
        set down [lreverse $down]
    }
    set pitch [expr {$kind eq "std" ? $std_track_pitch : $track_pitch}]
    # metal3 of the trunk vias keeps 1.34 um from the MIM plates above
    set upper_margin $channel_margin
    if {$next ne "" && [dict get $next kind] eq "cap"} { set upper_margin 340 }
    set height [expr {$channel_margin + $upper_margin + ([llength $up] + [llength $middle]) * $pitch \
        + [llength $down] * $track_pitch}]
    set height [expr {max($height, $channel_min)}]
    set tracks {}
    set i 0
    foreach net $up {
        set ytrack [expr {$top + $channel_margin + $i * $pitch}]
        if {$net eq "="} { dict lappend shields $row_index $ytrack }
        if {$net ni {- =}} { dict set tracks up $net $ytrack }
        incr i
    }
    foreach net $middle {
        set ytrack [expr {$top + $channel_margin + $i * $pitch}]
        if {$net eq "="} { dict lappend shields $row_index $ytrack }
        if {$net ni {- =}} { dict set tracks both $net $ytrack }
        incr i
    }
    set next_bottom [expr {$top + $height}]
    set i 0
    foreach net $down {
        set ytrack [expr {$next_bottom - $upper_margin - $i * $track_pitch}]
        if {$net eq "="} { dict lappend shields $row_index $ytrack }
        if {$net ni {- =}} { dict set tracks down $net $ytrack }
        incr i
    }
    dict set row_tracks $row_index $tracks
    dict set row_kind $row_index $kind
    set y $next_bottom
    incr row_index
}

# one p+ guard ring, diffusion and local interconnect only, around the rows that ask for it;
# it sits 0.5 um outside the devices, under the wiring of the channels
set ring_box {}
set index 0
foreach row $layout_rows {
    if {[dict get $row ring]} { lappend ring_box [dict get $row_box $index] }
    incr index
}
if {[llength $ring_box]} {
    lassign [union $ring_box] x1 y1 x2 y2
    set x1 [expr {$x1 - 100}]; set y1 [expr {$y1 - 100}]
    set x2 [expr {$x2 + 100}]; set y2 [expr {$y2 + 100}]
    foreach {layer half} {psubdiff 41 psubdiffcont 17 locali 33} {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

# stubs from every terminal to its track
set segments {}
set track_layer {}
dict for {row_index terminals} $terminals_by_row {
    set std [expr {[dict get $row_kind $row_index] eq "std"}]
    foreach terminal $terminals {
        lassign $terminal net xc width yedge direction
        if {$direction eq "up"} {
            set channel $row_index
        } else {
            set channel [expr {$row_index - 1}]
        }
        if {[dict exists $row_tracks $channel both $net]} { set direction both }
        set ytrack [dict get $row_tracks $channel $direction $net]
        set h [expr {$width / 2}]
        if {$std} {
            rect metal2 [expr {$xc - $h}] $yedge [expr {$xc + $h}] $ytrack
            pad via2 $xc $ytrack 80
            set layer metal3
        } else {
            rect metal1 [expr {$xc - $h}] $yedge [expr {$xc + $h}] $ytrack
            pad via1 $xc $ytrack 64
            set layer metal2
        }
        set key [list $channel $direction $net]
        dict lappend segments $key $xc
        dict set track_layer $key $layer
    }
}

# Trunks on metal4 join the tracks of a net. Each sits on a 0.8 um grid near the middle of its
# own terminals, so the tracks stay short, and the second net of a pair takes the mirror slot.
set net_tracks {}
dict for {key xs} $segments { dict lappend net_tracks [lindex $key 2] $key }
set trunk_nets {}
dict for {net keys} $net_tracks {
    if {[llength $keys] > 1 || $net in $ports} { lappend trunk_nets $net }
}
proc net_span {net} {
    global net_tracks segments row_tracks
    set xs {}
    set ys {}
    foreach key [dict get $net_tracks $net] {
        lappend xs {*}[dict get $segments $key]
        lappend ys [dict get $row_tracks [lindex $key 0] [lindex $key 1] $net]
    }
    set xs [lsort -real $xs]
    list [lindex $xs [expr {[llength $xs] / 2}]] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
set slot_use {}
proc slot_free {slot y1 y2} {
    global slot_use cap_box
    # no trunk crosses the metal4 of the MIM row
    if {[info exists cap_box]} {
        lassign $cap_box cx1 cy1 cx2 cy2
        set x [slot_x $slot]
        if {$y1 < $cy2 + 200 && $cy1 < $y2 + 200 && $x > $cx1 - 200 && $x < $cx2 + 200} { return 0 }
    }
    if {![dict exists $slot_use $slot]} { return 1 }
    foreach span [dict get $slot_use $slot] {
        if {$y1 < [lindex $span 1] + 200 && [lindex $span 0] < $y2 + 200} { return 0 }
    }
    return 1
}
proc slot_x {slot} { expr {$slot * $::trunk_pitch + $::trunk_pitch / 2} }
set trunk_x {}
set order {}
foreach net $trunk_nets {
    lassign [net_span $net] xm y1 y2
    lappend order [list $net [expr {$y2 - $y1}]]
}
proc near_matched {slot y1 y2} {
    global slot_matched trunk_clearance
    for {set other [expr {$slot - $trunk_clearance}]} {$other <= $slot + $trunk_clearance} {incr other} {
        if {![dict exists $slot_matched $other]} continue
        foreach span [dict get $slot_matched $other] {
            if {$y1 < [lindex $span 1] + 200 && [lindex $span 0] < $y2 + 200} { return 1 }
        }
    }
    return 0
}
set slot_matched {}
set trunk_order {}
foreach item [lsort -integer -decreasing -index 1 $order] {
    if {[net_class [lindex $item 0]] == 0} { lappend trunk_order $item }
}
foreach item [lsort -integer -decreasing -index 1 $order] {
    if {[net_class [lindex $item 0]] != 0} { lappend trunk_order $item }
}
foreach item $trunk_order {
    set net [lindex $item 0]
    set keep_clear [expr {[net_class $net] != 0}]
    if {[dict exists $trunk_x $net]} continue
    set partner ""
    if {[regexp {^(.*)1$} $net -> stem] && "${stem}2" in $trunk_nets} { set partner ${stem}2 }
    if {[regexp {^(.*)2$} $net -> stem] && "${stem}1" in $trunk_nets} { set partner ${stem}1 }
    lassign [net_span $net] xm y1 y2
    set want [expr {int(floor(double($xm) / $trunk_pitch))}]
    if {$partner ne ""} {
        lassign [net_span $partner] pxm py1 py2
        set y1 [expr {min($y1, $py1)}]
        set y2 [expr {max($y2, $py2)}]
        set want [expr {int(floor((abs($xm) + abs($pxm)) / 2.0 / $trunk_pitch))}]
        if {$want < 1} { set want 1 }
        set sign [expr {$xm < 0 ? -1 : 1}]
    }
    for {set step 0} {1} {incr step} {
        set found ""
        foreach slot [list [expr {$want + $step}] [expr {$want - $step}]] {
            if {$found ne ""} break
            if {$partner eq ""} {
                # Other nets keep trunk_clearance slots from a matched trunk, so both trunks
                # of a pair see the same neighbours. One slot was not enough, since the outer
                # latch fingers under a nearby clock trunk all belong to L1.
                if {[slot_free $slot $y1 $y2] && !($keep_clear && [near_matched $slot $y1 $y2])} {
                    set found $slot
                }
            } else {
                if {$keep_clear && ([near_matched $slot $y1 $y2] || [near_matched [expr {-$slot - 1}] $y1 $y2])} continue
                if {$slot < 0} continue
                set mine [expr {$sign > 0 ? $slot : -$slot - 1}]
                set theirs [expr {-$mine - 1}]
                if {[slot_free $mine $y1 $y2] && [slot_free $theirs $y1 $y2]} { set found $mine }
            }
        }
        if {$found ne ""} break
    }
    dict lappend slot_use $found [list $y1 $y2]
    dict set trunk_x $net [slot_x $found]
    if {!$keep_clear} { dict lappend slot_matched $found [list $y1 $y2] }
    if {$partner ne ""} {
        set theirs [expr {-$found - 1}]
        dict lappend slot_use $theirs [list $y1 $y2]
        if {!$keep_clear} { dict lappend slot_matched $theirs [list $y1 $y2] }
        dict set trunk_x $partner [slot_x $theirs]
    }
}

# tracks, and their vias onto the trunks
set trunk_span {}
dict for {key xs} $segments {
    lassign $key channel direction net
    set ytrack [dict get $row_tracks $channel $direction $net]
    set layer [dict get $track_layer $key]
    set xs [lsort -integer -unique $xs]
    set x1 [expr {[lindex $xs 0] - 40}]
    set x2 [expr {[lindex $xs end] + 40}]
    if {[dict exists $trunk_x $net]} {
        set tx [dict get $trunk_x $net]
        set x1 [expr {min($x1, $tx - 40)}]
        set x2 [expr {max($x2, $tx + 40)}]
        if {$layer eq "metal2"} {
            pad via2 $tx $ytrack 80
            pad metal3 $tx $ytrack 100
        }
        pad via3 $tx $ytrack 80
        dict lappend trunk_span $net $ytrack
    }
    # close pads of one net are joined, so no notch is left between them
    if {$layer eq "metal2"} {
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 92} { rect metal1 $a [expr {$ytrack - 32}] $b [expr {$ytrack + 32}] }
        }
        set pads $xs
        if {[dict exists $trunk_x $net]} { set pads [lsort -integer -unique [concat $xs $tx]] }
        foreach a [lrange $pads 0 end-1] b [lrange $pads 1 end] {
            if {$b - $a < 110} { rect metal2 $a [expr {$ytrack - 32}] $b [expr {$ytrack + 32}] }
        }
    } else {
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 108} { rect metal2 $a [expr {$ytrack - 40}] $b [expr {$ytrack + 40}] }
        }
    }
    set half [expr {$layer eq "metal2" ? $track_half : 40}]
    if {$x2 - $x1 < 160} {
        set middle [expr {($x1 + $x2) / 2}]
        set x1 [expr {$middle - 80}]
        set x2 [expr {$middle + 80}]
    }
    rect $layer $x1 [expr {$ytrack - $half}] $x2 [expr {$ytrack + $half}]
}
# shield tracks, across both rows of their channel and onto the VSS trunk
dict for {row_index ys} $shields {
    lassign [dict get $row_box $row_index] x1
    lassign [dict get $row_box [expr {$row_index + 1}]] x1_next
    set x1 [expr {min($x1, $x1_next)}]
    set x2 [expr {max([lindex [dict get $row_box $row_index] 2], [lindex [dict get $row_box [expr {$row_index + 1}]] 2])}]
    set tx [dict get $trunk_x VSS]
    foreach ytrack $ys {
        rect metal2 [expr {min($x1, $tx - 40)}] [expr {$ytrack - $track_half}] \
            [expr {max($x2, $tx + 40)}] [expr {$ytrack + $track_half}]
        pad via2 $tx $ytrack 80
        pad metal3 $tx $ytrack 100
        pad via3 $tx $ytrack 80
        dict lappend trunk_span VSS $ytrack
    }
}

dict for {net ys} $trunk_span {
    set tx [dict get $trunk_x $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 40}]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 40, $y1 + 120)}]
    rect metal4 [expr {$tx - 40}] $y1 [expr {$tx + 40}] $y2
}

# labels: every port, and every inner net that a bench probes
# A flattened extraction names the inner net n of instance x1 as x1_n, and Magic drops a label
# with a slash, so the labels are spelled the same way.
proc label_text {net} { string map {/ _} $net }
proc place_label {net port} {
    global trunk_span trunk_x segments row_tracks track_layer
    if {[dict exists $trunk_span $net]} {
        set x [dict get $trunk_x $net]
        set y [tcl::mathfunc::max {*}[dict get $trunk_span $net]]
        set layer metal4
    } else {
        set key ""
        dict for {k xs} $segments { if {[lindex $k 2] eq $net} { set key $k } }
        if {$key eq ""} { error "net $net has no wire to label" }
        set x [lindex [dict get $segments $key] 0]
        set y [dict get $row_tracks [lindex $key 0] [lindex $key 1] $net]
        set layer [dict get $track_layer $key]
    }
    box $x $y $x $y
    label [label_text $net] c $layer
    if {$port} { port make }
}
foreach net $ports { place_label $net 1 }
foreach net {xcomp/G1 xcomp/G2 Y1 Y2 xcomp/L1 xcomp/L2 xloop/O1 xloop/O2 xloop/H1 xloop/H2 xloop/K1 xloop/K2} {
    place_label $net 0
}

select top cell
box values 0 0 0 0
gds write [file join $root build core.gds]
if {[info exists ::env(CORE_SAVE_MAG)]} { save [file join $work core] }
quit -noprompt
