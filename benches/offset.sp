* offset: input-referred trip point of the core after the offset loop has settled
.include cells/sugar_lift.spice

vdd VDD 0 {vdd}
vss VSS 0 0

* clock and enable through kit inverters
vclkin CLKIN 0 PULSE({vdd} 0 0 0.2n 0.2n 24.8n 50n)
xclkinv CLKIN VSS VSS VDD VDD CLK sky130_fd_sc_hd__inv_2
venin ENIN 0 PULSE({vdd} 0 30n 0.2n 0.2n 10u 20u)
xeninv ENIN VSS VSS VDD VDD EN sky130_fd_sc_hd__inv_2

vrefsrc VREFSRC 0 {vref}
rref VREFSRC VREF 5k

* search on the tap: after each decision the tap network steps toward the trip point, by 8 mV
* at first and by 0.55 of the last step every period, which covers +-17 mV in seven steps.
* The first step uses the decision of the period that starts 275 ns after ENA, once the offset
* loop has settled from its clear. Earlier decisions follow the loop, and one of them sent a
* search the wrong way with too little reach left to come back.
* The steps shrink slower than halving because the readings came out up to 10% short of the
* steps, likely from the kickback left on TAP (30 kOhm and 1.75 pF, about 50 ns), and a halving
* search then cannot come back across the trip point.
* Every node of the network moves with the search, so the tap follows at once and the core
* still sees 30 kOhm and 1.75 pF.
vwin WIN 0 PULSE(0 1 427n 0.1n 0.1n 3.8n 50n)
cint SEARCH 0 1n
bint 0 SEARCH I = 1e-9 / 4e-9 * v(win) * (v(dec) > {vdd / 2} ? 1 : -1) * 8e-3 * exp(-0.597837 * max(time - 427e-9, 0) / 50e-9)
btapsrc TAPSRC 0 V = {vref} + v(search)
rtap TAPSRC TAP 30k
btop VTOP 0 V = 2.8 + v(search)
xctop VTOP TAP sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
xcbot TAP SEARCH sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

xphasegen VDD VSS CLK EN DEC PHOS PHOSB PHL PHLB PHA PHB ENA phasegen
xcore VDD VSS TAP VREF PHOS PHOSB PHL PHLB ENA DEC core
cpha PHA VSS 28f
cphb PHB VSS 31f
.ic v(search)=0

.control
save v(dec) v(phos) v(tap) v(vref) v(vdd) v(ena)
* The latch resolves in well under a nanosecond, so the step is held to 0.1 ns. At the
* default 1 ns the decisions near the trip point followed the time step, not the circuit.
tran 0.1n 772n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(dec) v(phos) v(tap) v(vref) v(vdd) v(ena)
.endc
.end
