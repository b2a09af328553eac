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

* common-mode kicks: equal charge out of both aux outputs, once in the offset phase at
* 733 ns (hold capacitors switched in) and once in tracking at 755 ns (switched out)
icm1 xcore.xloop.O1 0 PWL(0 0 733n 0 733.2n 2u 735.2n 2u 735.4n 0 755n 0 755.2n 2u 757.2n 2u 757.4n 0)
icm2 xcore.xloop.O2 0 PWL(0 0 733n 0 733.2n 2u 735.2n 2u 735.4n 0 755n 0 755.2n 2u 757.2n 2u 757.4n 0)

.control
save v(phos) v(ena) v(vdd) v(xcore.xloop.o1) v(xcore.xloop.o2) v(xcore.xloop.k1) v(xcore.xloop.k2)
tran 0.1n 775n 0 0.1n
let half = v(vdd)[0] / 2
let ocm = (v(xcore.xloop.o1) + v(xcore.xloop.o2)) / 2
let kcm = (v(xcore.xloop.k1) + v(xcore.xloop.k2)) / 2

* hold capacitors' common mode after ENA, within 10 mV of its level at the end of the
* offset phase before the first kick
let ena_rise_s = -1
meas tran ena_rise_s when v(ena)=$&half rise=1
meas tran kcm_final find kcm at=726n
let outside = (abs(kcm - kcm_final) gt 0.01) * (time lt 726n)
let last_out_s = vecmax(time * outside)
if ena_rise_s > 0 & last_out_s > ena_rise_s
  let enable_settle_ns = (last_out_s - ena_rise_s) * 1e9
  echo "enable_settle_ns = $&enable_settle_ns"
end

* each kick: deviation of the outputs' common mode from its level just before, largest
* excursion the other way as a share of the kick, and the time until it stays within 1 mV
let worst_over = 0
let worst_settle = 0
let kicks = 0
foreach start 733e-9 755e-9
  meas tran ocm_before find ocm at=$start
  let window = (time gt $start) * (time lt $start + 16e-9)
  let dev = (ocm - ocm_before) * window
  let kick = vecmin(dev)
  let over = vecmax(dev)
  let stays = (abs(dev) gt 1e-3) * window
  let last_s = vecmax(time * stays)
  if kick < -5e-3 & last_s > 0
    let share = 100 * over / abs(kick)
    let settle = (last_s - $start) * 1e9
    if share > worst_over
      let worst_over = share
    end
    if settle > worst_settle
      let worst_settle = settle
    end
    let kicks = kicks + 1
  end
end
if kicks = 2
  echo "cm_overshoot_pct = $&worst_over"
  echo "cm_settle_ns = $&worst_settle"
end
.endc
.end
