* osloop: offset-loop settling and tracking gain
.include cells/sugar_lift.spice

vdd VDD 0 {vdd}
vss VSS 0 0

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
xcore VDD VSS TAP VREF PHOS PHOSB PHL PHLB ENA DEC core
cpha PHA VSS 20f
cphb PHB VSS 20f

* correction step, a differential current into the Y nodes during the latch phase before an offset phase
istep xcore.Y1 xcore.Y2 PULSE(0 1u 468n 1n 1n 10u 20u)

* second core held in the tracking phase for the gain, hold nodes forced to the settled level
xsosinv VDD VSS VSS VDD VDD SPHOS sky130_fd_sc_hd__inv_2
xsosbuf VDD VSS VSS VDD VDD SPHOSB sky130_fd_sc_hd__buf_2
xslinv VDD VSS VSS VDD VDD SPHL sky130_fd_sc_hd__inv_2
xslbuf VDD VSS VSS VDD VDD SPHLB sky130_fd_sc_hd__buf_2
xsena VDD VSS VSS VDD VDD SENA sky130_fd_sc_hd__buf_2
vstap STAP VREF 0 ac 0
xtrack VDD VSS STAP VREF SPHOS SPHOSB SPHL SPHLB SENA SDEC core
vk1 xtrack.xloop.K1 0 1.2
vk2 xtrack.xloop.K2 0 1.2
itrack xtrack.Y1 xtrack.Y2 0 ac 0

.control
op
let ocm = v(xtrack.xloop.o1)
alter vk1 dc = $&ocm
alter vk2 dc = $&ocm
alter vstap acmag = 1
ac lin 1 100k 100k
let again = mag(v(xtrack.y1) - v(xtrack.y2))
let gain = again
set gainval = "$&gain"
alter vstap acmag = 0
alter itrack acmag = 1
ac lin 1 100k 100k
let zt = mag(v(xtrack.y1) - v(xtrack.y2))
let ztrans = zt
echo "tracking_gain = $gainval"
alter itrack acmag = 0

* a current that the loop must cancel with a 20 mV input-referred correction
let amp = 0.02 * $gainval / ztrans
alter @istep[pulse] = [ 0 $&amp 468n 1n 1n 10u 20u ]

save v(xcore.xloop.k1) v(xcore.xloop.k2) v(phos) v(vdd)
tran 0.5n 1030n
let hc = v(xcore.xloop.k1) - v(xcore.xloop.k2)
let half = mean(v(vdd)) / 2
meas tran tstart when v(phos)=half rise=1 td=468n
meas tran tend when v(phos)=half fall=1 td=tstart
meas tran tstart2 when v(phos)=half rise=1 td=tend
meas tran tend2 when v(phos)=half fall=1 td=tstart2
* held values where the hold switches open: before the step and after the last phase
meas tran tbefore when v(phos)=half fall=last to=468n
meas tran tlastfall when v(phos)=half fall=last
meas tran hbefore find hc at=tbefore
meas tran hfinal find hc at=tlastfall
let band = 0.01 * abs(hfinal - hbefore)
let dev = abs(hc - hfinal)
let n = length(time)
let i = 0
let tlast = tstart
let tlast2 = tstart2
let outend = 0
let outend2 = 0
while i < n
  if time[i] >= tstart
    if time[i] <= tend
      if dev[i] > band
        let tlast = time[i]
        let outend = 1
      else
        let outend = 0
      end
    end
  end
  if time[i] >= tstart2
    if time[i] <= tend2
      if dev[i] > band
        let tlast2 = time[i]
        let outend2 = 1
      else
        let outend2 = 0
      end
    end
  end
  let i = i + 1
end
if outend = 0
  let margin = (tend - tlast) * 1e9
else
  if outend2 = 0
    let margin = -(tlast2 - tstart2) * 1e9
  else
    let margin = -(tend2 - tstart2) * 1e9
  end
end
let phase = (tend - tstart) * 1e9
echo "settle_margin_ns = $&margin"
echo "offset_phase_ns = $&phase"
let stepmv = (hfinal - hbefore) * 1e3
echo "held_step_mv = $&stepmv"
.endc
.end
