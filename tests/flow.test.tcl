# Figures of measure/flow.tcl from the flow's timing report and routing log
source [file join $root measure flow.tcl]

proc case {name} {
    global here
    set channel [open [file join $here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}
set route [case flow_route.log]

# worst of the two corners, each taken from a different corner, in both orders
set figures [flow::figures [case flow_timing.rpt] $route {slow fast}]
check "setup slack from the slow corner" {dict get $figures setup_slack_ns} 2.435
check "hold slack from the fast corner" {dict get $figures hold_slack_ns} 0.130
check "violations after the last iteration" {dict get $figures route_violations} 0
set figures [flow::figures [case flow_timing_reversed.rpt] $route {slow fast}]
check "setup slack, fast corner first" {dict get $figures setup_slack_ns} 2.435
check "hold slack, fast corner first" {dict get $figures hold_slack_ns} 0.130
set figures [flow::figures [case flow_timing.rpt] $route {fast slow}]
check "setup slack, corners listed the other way" {dict get $figures setup_slack_ns} 2.435

# negative slacks keep their sign, and the worst is the most negative
set figures [flow::figures [case flow_timing_negative.rpt] $route {slow fast}]
check "negative setup slack at the fast corner" {dict get $figures setup_slack_ns} -1.250
check "negative hold slack at the slow corner" {dict get $figures hold_slack_ns} -0.041
check "violations left by the router" {flow::route_violations [case flow_route_left.log]} 3

# missing or garbled input
check_error "one corner missing" {flow::figures [case flow_timing_one_corner.rpt] $route {slow fast}} "*no setup slack for corner fast*"
check_error "corner missing from the report" {flow::figures [case flow_timing.rpt] $route {slow fast typical}} "*corner typical*"
check_error "garbled slack" {flow::timing [case flow_timing_garbled.rpt] {slow fast}} "*not a number*"
check_error "unconstrained endpoint" {flow::timing [case flow_timing_unconstrained.rpt] {slow fast}} "*unexpected line*"
check_error "empty timing report" {flow::timing "" {slow fast}} "*no setup slack*"
check_error "routing log cut short" {flow::route_violations [case flow_route_cut.log]} "*does not reach its end*"
check_error "routing log with no count" {flow::route_violations "\[INFO DRT-0180\] Post processing."} "*no violation count*"
