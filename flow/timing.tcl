# Worst slacks of the routed logic at one Liberty corner, for flow/flow.tcl
# One corner is loaded at a time, because several corners in one session mix their latencies.

set results $env(FLOW_RESULTS)
read_liberty $env(FLOW_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

set report [open $env(FLOW_REPORT) a]
puts $report "corner $env(FLOW_CORNER)"
close $report
report_worst_slack -max -digits 3 >> $env(FLOW_REPORT)
report_worst_slack -min -digits 3 >> $env(FLOW_REPORT)
report_check_types -max_slew -max_capacitance -violators >> $env(FLOW_REPORT)
check_setup -verbose -unconstrained_endpoints -no_clock -loops -multiple_clock >> $env(FLOW_REPORT)
