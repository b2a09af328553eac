* kickback: disturbance of the divider tap by the clocked core
.include cells/sugar_lift.spice

vdd VDD 0 {vdd}
vss VSS 0 0
vout VOUT 0 2.8

* clock, enable and trim code 8 through kit inverters
vclkin CLKIN 0 PULSE({vdd} 0 0 0.2n 0.2n 24.8n 50n)
xclkinv CLKIN VSS VSS VDD VDD CLK sky130_fd_sc_hd__inv_2
venin ENIN 0 PULSE({vdd} 0 30n 0.2n 0.2n 10u 20u)
xeninv ENIN VSS VSS VDD VDD EN sky130_fd_sc_hd__inv_2
xt0 VDD VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__inv_2
xt1 VDD VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__inv_2
xt2 VDD VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__inv_2
xt3 VSS VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__inv_2

vrefsrc VREFSRC 0 {vref}
rref VREFSRC VREF 5k

xdivider VOUT VSS VDD TRIM0 TRIM1 TRIM2 TRIM3 TAP divider
xphasegen VDD VSS CLK EN DEC PHOS PHOSB PHL PHLB PHA PHB ENA phasegen
xcore VDD VSS TAP VREF PHOS PHOSB PHL PHLB ENA DEC core
cpha PHA VSS 20f
cphb PHB VSS 20f

.control
save v(tap) v(phos) v(phl) v(vdd)
tran 0.2n 610n
set wr_singlescale
set wr_vecnames
wrdata kickback.txt v(tap) v(phos) v(phl) v(vdd)
.endc
.end
