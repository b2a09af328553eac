# Phase generator logic: 20 MHz CLK, both edges used

create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# every delay 5% worse in the direction that hurts
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs from kit drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# DEC comes from the comparator's set-reset latch after the tracking interval and the latch's
# decision, and holds until the next latch phase. It reaches the falling-edge pump gate within
# the same period.
set_input_delay -clock clk -max 17 [get_ports dec]
set_input_delay -clock clk -min 7 [get_ports dec]

# EN only resets the synchroniser, which releases it in step with CLK. The resets that the
# synchroniser and ena_fall give the other registers are timed (recovery and removal).
set_false_path -from [get_ports en]

# loads: ENA to the core's switches and six pins, PHA and PHB to the doubler's drivers
set_load 0.032 [get_ports ena]
# The doubler's drive inputs measure 22.9 fF (PHA) and 25.3 fF (PHB) at tt, and the
# wiring to them adds about 5 fF.
set_load 0.028 [get_ports pha]
set_load 0.031 [get_ports phb]

# The doubler transfers less charge a toggle on slow pump phases. An and2_2 gives them
# 0.36 ns at the slow corner into these loads, and an and2_1 more.
set_max_transition 0.3 [get_ports {pha phb}]

# The phases must follow their clock edge within 5 ns, so the doubler has the rest of the
# half period for its transfer.
set_output_delay -clock clk 0 [get_ports {ena pha phb}]
set_max_delay 5 -to [get_ports {ena pha phb}]
