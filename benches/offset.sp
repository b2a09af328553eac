* offset: input-referred trip point of the core after the offset loop has settled
.include cells/sugar_lift.spice

vdd VDD 0 {vdd}
vss VSS 0 0

* clock and enable through kit inverters
vclkin CLKIN 0 PULSE({vdd} 0 0 0.2n 0.2n 24.8n 50n)
xclkinv CLKIN VSS VSS VDD VDD CLK sky130_fd_sc_hd__inv_2
venin ENIN 0 PULSE({vdd} 0 30n 0.2n 0.2n 10u 20u)
xeninv ENIN VSS VSS VDD VDD EN sky130_fd_sc_hd__inv_2

* reference, and a tap that ramps from -6.5 mV to +6.5 mV around it at 0.5 mV a period
vrefsrc VREFSRC 0 {vref}
rref VREFSRC VREF 5k
vtapsrc TAPSRC 0 PWL(0 {vref-0.0065} 400n {vref-0.0065} 1700n {vref+0.0065})
rtap TAPSRC TAP 30k
vtop VTOP 0 2.8
xctop VTOP TAP sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
xcbot TAP VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

xphasegen VDD VSS CLK EN DEC PHOS PHOSB PHL PHLB PHA PHB ENA phasegen
xcore VDD VSS TAP VREF PHOS PHOSB PHL PHLB ENA DEC core
cpha PHA VSS 20f
cphb PHB VSS 20f

.control
save v(dec) v(phos) v(tap) v(vref) v(vdd)
tran 0.5n 1750n
let half = mean(v(vdd)) / 2
let diff = v(tap) - v(vref)
* DEC is high while TAP is below the trip point, so the first low decision ends the search
meas tran tflip when v(dec)=half fall=1 td=400n
* the tap is read just before tracking starts, where no switching disturbs it
meas tran tdecide when v(phos)=half fall=last from=400n to=tflip
meas tran below find diff at=tdecide-50.5n
meas tran above find diff at=tdecide-0.5n
let trip = (below + above) / 2 * 1e3
echo "offset_mv = $&trip"
.endc
.end
