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
let n = length(time)
let m = n - 1
let half = v(vdd)[0] / 2
let t0 = time[0,n-2]
let dt = time[1,n-1] - t0
let tap = v(tap)[0,n-2]
let oslow = v(phos)[0,n-2] lt half
let lhigh = v(phl)[0,n-2] gt half

* four edges a period (PHOS falls, PHL rises, PHL falls, PHOS rises), each found as the time
* spent on one side of half within a window, and the tap against its value just before the edge
let edges = vector(17)
let p = 0
while p < 4
  let c = 400e-9 + p * 50e-9
  let w = (t0 ge c - 3e-9) * (t0 lt c + 3e-9)
  let edges[4 * p] = c - 3e-9 + mean((1 - oslow) * w * dt) * m
  let w = (t0 ge c + 1e-9) * (t0 lt c + 20e-9)
  let edges[4 * p + 1] = c + 1e-9 + mean((1 - lhigh) * w * dt) * m
  let w = (t0 ge c + 20e-9) * (t0 lt c + 27e-9)
  let edges[4 * p + 2] = c + 20e-9 + mean(lhigh * w * dt) * m
  let w = (t0 ge c + 25.5e-9) * (t0 lt c + 40e-9)
  let edges[4 * p + 3] = c + 25.5e-9 + mean(oslow * w * dt) * m
  let p = p + 1
end
let edges[16] = 600e-9
let worst = 0
let j = 0
while j < 16
  let w = (t0 ge edges[j] - 0.6e-9) * (t0 lt edges[j] - 0.2e-9)
  let ref = mean(tap * w * dt) / mean(w * dt)
  let w = (t0 ge edges[j]) * (t0 lt edges[j+1])
  let dev = vecmax(abs(tap - ref) * w)
  if dev gt worst
    let worst = dev
  end
  let j = j + 1
end
let kick = worst * 1e3
echo "kickback_mv = $&kick"
.endc
.end
