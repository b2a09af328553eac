* trip point of the clocked core with the divider as its source, code 8
.include cells/sugar_lift.spice

.option klu

vdd VDD 0 {vdd}
vss VSS 0 0

* clock, enable and code 8 through kit inverters, as in the whole-macro benches
vclkin CLKIN 0 PULSE({vdd} 0 10n 0.2n 0.2n 24.8n 50n)
xclkinv CLKIN VSS VSS VDD VDD CLK sky130_fd_sc_hd__inv_4
venin ENIN 0 PWL(0 {vdd} 100n {vdd} 100.2n 0)
xeninv ENIN VSS VSS VDD VDD EN sky130_fd_sc_hd__inv_2
xt0 VDD VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__inv_2
xt1 VDD VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__inv_2
xt2 VDD VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__inv_2
xt3 VSS VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__inv_2

vrefsrc VREFSRC 0 {vref}
rref VREFSRC VREF 5k

* output
* Held at trip_start, which the bench sets 45 mV above the divider's own level at code 8,
* until the window of the function bench, 5 us after enable, then falling 1 mV a period.
* The charge that the core draws from TAP each period settles through the string's
* 340 kOhm in about 0.6 us, so it has settled by then.
vout VOUT 0 PWL(0 {trip_start} 5.1u {trip_start} 7.1u {trip_start - 0.04})

xdivider VOUT VSS VDD TRIM0 TRIM1 TRIM2 TRIM3 TAP divider
xphasegen VDD VSS CLK EN DEC PHOS PHOSB PHL PHLB PHA PHB ENA phasegen
xcore VDD VSS TAP VREF PHOS PHOSB PHL PHLB ENA DEC core
cpha PHA VSS 20f
cphb PHB VSS 20f

* stop at the first high decision on the ramp
bfound found 0 v = (time > 5.1u) * (v(dec) > {vdd/2})

.control
save v(vout) v(tap) v(dec) v(phl) v(clk) v(ena) v(vdd) v(found)
stop when v(found) > 0.5
* step held for the latch, as in the whole-macro benches
tran 1n 7.1u 0 0.5n
rusage time totiter traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(vout) v(tap) v(dec) v(phl) v(clk) v(ena) v(vdd)
.endc
.end
