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

* Correction step: a differential current into the Y nodes from the latch phase before the
* offset phase at 277 ns, which the loop must cancel with a 20 mV input-referred correction.
* Its size is set below from the gain and transresistance of the tracking instance.
istep xcore.Y1 xcore.Y2 PULSE(0 1u 260n 1n 1n 10u 20u)

* second core held in the tracking phase for the gain, its hold nodes at the settled level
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
alter @istep[pulse] = [ 0 $&amp 260n 1n 1n 10u 20u ]

save v(xcore.xloop.k1) v(xcore.xloop.k2) v(phos) v(vdd) i(vddcore)
tran 0.5n 705n
let n = length(time)
let half = v(vdd)[0] / 2
let t0 = time[0,n-2]
let m = n - 1
let dt = time[1,n-1] - t0
let hc = v(xcore.xloop.k1) - v(xcore.xloop.k2)
let h0 = hc[0,n-2]
let low = v(phos)[0,n-2] lt half

* PHOS edges at the core's pin, each found as the time spent below half within a 10 ns window
let ts = 275e-9 + (mean(low * (t0 ge 275e-9) * (t0 lt 285e-9) * dt) * m)
let te = 295e-9 + (mean((1 - low) * (t0 ge 295e-9) * (t0 lt 305e-9) * dt) * m)
let ts2 = 325e-9 + (mean(low * (t0 ge 325e-9) * (t0 lt 335e-9) * dt) * m)
let te2 = 345e-9 + (mean((1 - low) * (t0 ge 345e-9) * (t0 lt 355e-9) * dt) * m)
let tb = 245e-9 + (mean((1 - low) * (t0 ge 245e-9) * (t0 lt 255e-9) * dt) * m)
let tl = 695e-9 + (mean((1 - low) * (t0 ge 695e-9) * (t0 lt 705e-9) * dt) * m)

* held correction just after the hold switches open, before the step and after nine phases
let wb = (t0 ge tb + 0.5e-9) * (t0 lt tb + 2e-9)
let hbefore = (mean(h0 * wb * dt) * m) / (mean(wb * dt) * m)
let wl = (t0 ge tl + 0.5e-9) * (t0 lt tl + 2e-9)
let hfinal = (mean(h0 * wl * dt) * m) / (mean(wl * dt) * m)
let band = 0.01 * abs(hfinal - hbefore)

* last sample outside the band in each phase, and the entry into the band after it
let dev = abs(hc - hfinal)
let out = dev[0,n-2] gt band
let d0 = dev[0,n-2]
let d1 = dev[1,n-1]
let w1 = (t0 ge ts) * (t0 lt te)
let tout = vecmax(t0 * out * w1)
let at = (t0 eq tout)
let tin = tout + (mean(at * dt * (d0 - band) / (d0 - d1 + 1e-15)) * m)
let w2 = (t0 ge ts2) * (t0 lt te2)
let tout2 = vecmax(t0 * out * w2)
let at2 = (t0 eq tout2)
let tin2 = tout2 + (mean(at2 * dt * (d0 - band) / (d0 - d1 + 1e-15)) * m)
if tin lt te
  let margin = (te - tin) * 1e9
else
  if tin2 lt te2
    let margin = -(tin2 - ts2) * 1e9
  else
    let margin = -(te2 - ts2) * 1e9
  end
end
echo "settle_margin_ns = $&margin"

* core supply current over the last eight periods
let wi = (t0 ge tl - 400e-9) * (t0 lt tl)
let idd = -(mean(i(vddcore)[0,n-2] * wi * dt) * m) / (mean(wi * dt) * m) * 1e6
echo "core_idd_ua = $&idd"
let phasens = (te - ts) * 1e9
let stepmv = (hfinal - hbefore) * 1e3
echo phase $&phasens ns, held step $&stepmv mV
.endc
.end
