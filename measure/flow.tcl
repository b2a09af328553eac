# Slack and routing figures from the OpenROAD flow's reports

namespace eval flow {}

# Worst slacks of each corner from the timing report that flow/timing.tcl writes. Every line
# must be understood, so a warning of check_setup (an unconstrained endpoint, a loop, a
# register with no clock) fails here.
proc flow::timing {text corners} {
    set slacks [dict create]
    set corner ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        } elseif {[regexp {^corner (\S+)$} $line -> name]} {
            if {[dict exists $slacks $name]} {
                error "corner $name appears twice in the timing report"
            }
            set corner $name
            dict set slacks $corner {}
        } elseif {[regexp {^worst slack (max|min) (\S+)$} $line -> kind value]} {
            if {$corner eq ""} {
                error "a slack before any corner in the timing report"
            }
            if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
                error "slack '$value' of corner $corner is not a number"
            }
            set key [expr {$kind eq "max" ? "setup" : "hold"}]
            if {[dict exists $slacks $corner $key]} {
                error "two $key slacks for corner $corner"
            }
            dict set slacks $corner $key $value
        } else {
            error "unexpected line in the timing report: $line"
        }
    }
    foreach name $corners {
        foreach key {setup hold} {
            if {![dict exists $slacks $name $key]} {
                error "no $key slack for corner $name in the timing report"
            }
        }
    }
    if {[lsort [dict keys $slacks]] ne [lsort $corners]} {
        error "the timing report holds corners [dict keys $slacks], not $corners"
    }
    return $slacks
}

# Violations left by the detailed router, from the last count in its log
proc flow::route_violations {text} {
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.} $text]
    if {[llength $counts] == 0} {
        error "no violation count in the detailed routing log"
    }
    if {![regexp {DRT-0180] Post processing} $text]} {
        error "the detailed routing log does not reach its end"
    }
    return [lindex $counts end]
}

# Worst setup and hold slack over the corners, and the routing violations
proc flow::figures {timing_text route_text corners} {
    set slacks [flow::timing $timing_text $corners]
    set setup {}
    set hold {}
    foreach name $corners {
        lappend setup [dict get $slacks $name setup]
        lappend hold [dict get $slacks $name hold]
    }
    return [dict create \
        setup_slack_ns [tcl::mathfunc::min {*}$setup] \
        hold_slack_ns [tcl::mathfunc::min {*}$hold] \
        route_violations [flow::route_violations $route_text]]
}
