* cmloop: common-mode loop of the offset loop's aux amplifier, clocked
.include cells/sugar_lift.spice

vdd VDD 0 {vdd}
vss VSS 0 0

* clock and enable through kit inverters
vclkin CLKIN 0 PULSE({vdd} 0 0 0.2n 0.2n 24.8n 50n)
xclkinv CLKIN VSS VSS VDD VDD CLK sky130_fd_sc_hd__inv_2
venin ENIN 0 PULSE({vdd} 0 30n 0.2n 0.2n 10u 20u)
xeninv ENIN VSS VSS VDD VDD EN sky130_fd_sc_hd__inv_2

* reference and tap at the trip point
vrefsrc VREFSRC 0 {vref}
rref VREFSRC VREF 5k
vtapsrc TAPSRC 0 {vref}
rtap TAPSRC TAP 30k
vtop VTOP 0 2.8
xctop VTOP TAP sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
xcbot TAP VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

xphasegen VDD VSS CLK EN DEC PHOS PHOSB PHL PHLB PHA PHB ENA phasegen
xcore VDD VSS TAP VREF PHOS PHOSB PHL PHLB ENA DEC core
cpha PHA VSS 20f
cphb PHB VSS 20f

.control
save v(phos) v(ena) v(vdd) v(xcore.xloop.k1) v(xcore.xloop.k2)
tran 0.1n 730n 0 0.1n
let half = v(vdd)[0] / 2
let kcm = (v(xcore.xloop.k1) + v(xcore.xloop.k2)) / 2

* hold capacitors' common mode after ENA, within 10 mV of its level at the end of the
* offset phase at 726 ns, about twelve periods after ENA
let ena_rise_s = -1
meas tran ena_rise_s when v(ena)=$&half rise=1
meas tran kcm_final find kcm at=726n
let outside = (abs(kcm - kcm_final) gt 0.01) * (time lt 726n)
let last_out_s = vecmax(time * outside)
if ena_rise_s > 0 & last_out_s > ena_rise_s
  let enable_settle_ns = (last_out_s - ena_rise_s) * 1e9
  echo "enable_settle_ns = $&enable_settle_ns"
end

.endc
.end
