* osloop: offset-loop settling, tracking gain and core current
.include cells/sugar_lift.spice

vdd VDD 0 {vdd}
vss VSS 0 0
vddcore VDDCORE 0 {vdd}

* clock and enable through kit inverters
vclkin CLKIN 0 PULSE({vdd} 0 0 0.2n 0.2n 24.8n 50n)
xclkinv CLKIN VSS VSS VDD VDD CLK sky130_fd_sc_hd__inv_2
venin ENIN 0 PULSE({vdd} 0 30n 0.2n 0.2n 10u 20u)
xeninv ENIN VSS VSS VDD VDD EN sky130_fd_sc_hd__inv_2

* reference and tap
vrefsrc VREFSRC 0 {vref}
rref VREFSRC VREF 5k
vtapsrc TAPSRC 0 {vref-0.005}
rtap TAPSRC TAP 30k
vtop VTOP 0 2.8
xctop VTOP TAP sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
xcbot TAP VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

xphasegen VDD VSS CLK EN DEC PHOS PHOSB PHL PHLB PHA PHB ENA phasegen
xcore VDDCORE VSS TAP VREF PHOS PHOSB PHL PHLB ENA DEC core
cpha PHA VSS 20f
cphb PHB VSS 20f

* Correction step: a differential current into the input drains from the latch phase before the
* offset phase at 527 ns, which the loop must cancel with a 20 mV input-referred correction.
* That phase is the first after the eight-period enable wait (ENA rises near 125 ns), the
* earliest at which a decision is used.
* Its size is set below from the gain and transresistance of the tracking instance.
istep xcore.Y1 xcore.Y2 PULSE(0 1u 510n 1n 1n 10u 20u)
* marker of the step for the settling measure
vstep step 0 PULSE(0 1 510n 1n 1n 10u 20u)

* second core held in the tracking phase, its hold nodes at the settled level; the gain is read
* on the latch nodes L1 and L2, behind the drain switches
xsosinv VDD VSS VSS VDD VDD SPHOS sky130_fd_sc_hd__inv_2
xsosbuf VDD VSS VSS VDD VDD SPHOSB sky130_fd_sc_hd__buf_2
xslinv VDD VSS VSS VDD VDD SPHL sky130_fd_sc_hd__inv_2
xslbuf VDD VSS VSS VDD VDD SPHLB sky130_fd_sc_hd__buf_2
xsena VDD VSS VSS VDD VDD SENA sky130_fd_sc_hd__buf_2
vstap STAP VREF 0 ac 0
xtrack VDD VSS STAP VREF SPHOS SPHOSB SPHL SPHLB SENA SDEC core
vh1 xtrack.xloop.H1 0 1.5
vh2 xtrack.xloop.H2 0 1.5
itrack xtrack.Y1 xtrack.Y2 0 ac 0

.control
op
let ocm = v(xtrack.xloop.o1)
alter vh1 dc = $&ocm
alter vh2 dc = $&ocm
alter vstap acmag = 1
ac lin 1 100k 100k
let gain = mag(v(xtrack.xcomp.l1) - v(xtrack.xcomp.l2))
set gainval = "$&gain"
echo "tracking_gain = $gainval"
alter vstap acmag = 0
alter itrack acmag = 1
ac lin 1 100k 100k
let ztrans = mag(v(xtrack.xcomp.l1) - v(xtrack.xcomp.l2))
alter itrack acmag = 0
let amp = 0.02 * $gainval / ztrans
alter @istep[pulse] = [ 0 $&amp 510n 1n 1n 10u 20u ]

save v(xcore.xloop.k1) v(xcore.xloop.k2) v(phos) v(vdd) v(step) i(vddcore)
* step held to 0.1 ns, since the latch decisions set each phase's starting point
tran 0.1n 955n 0 0.1n
let held = v(xcore.xloop.k1) - v(xcore.xloop.k2)
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(phos) v(vdd) v(step) held

* core supply current over the last eight periods
meas tran core_current avg i(vddcore) from=545n to=945n
let idd = -core_current * 1e6
echo "core_idd_ua = $&idd"
.endc
.end
