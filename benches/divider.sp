divider taps against the trim code
.include cells/sugar_lift.spice

* supplies and output held at 2.80 V
vdd vdd 0 {vdd}
vout vout 0 2.80

* code c is applied from 4c to 4c + 4 us, bits through kit inverters
* Each code gets 4 us because the string's 340 kOhm Thevenin resistance and the
* 1.75 pF on TAP settle a tap step with a 0.6 us time constant.
vb0 nb0 0 pulse({vdd} 0 4u 1n 1n 4u 8u)
vb1 nb1 0 pulse({vdd} 0 8u 1n 1n 8u 16u)
vb2 nb2 0 pulse({vdd} 0 16u 1n 1n 16u 32u)
vb3 nb3 0 pulse({vdd} 0 32u 1n 1n 32u 64u)
xi0 nb0 0 0 vdd vdd t0 sky130_fd_sc_hd__inv_2
xi1 nb1 0 0 vdd vdd t1 sky130_fd_sc_hd__inv_2
xi2 nb2 0 0 vdd vdd t2 sky130_fd_sc_hd__inv_2
xi3 nb3 0 0 vdd vdd t3 sky130_fd_sc_hd__inv_2

xdivider vout 0 vdd t0 t1 t2 t3 tap divider

* comparator gate load, estimate
ctap tap 0 20f

.tran 20n 64u
.save v(tap) i(vout)

.control
run
let implied = vector(16)
let code = 0
while code < 16
  let sample = 4u*code + 3.9u
  meas tran tapnow find v(tap) at=$&sample
  let implied[code] = 2.80*1.2/tapnow
  let code = code + 1
end
meas tran idivider avg i(vout) from=31u to=32u

* the output each code regulates to with an ideal comparator
let vout_code8 = implied[8]
let step_mv = 1000*(implied[6] - implied[10])/4
let lower_6_mv = 1000*(implied[6] - implied[8])
let lower_10_mv = 1000*(implied[8] - implied[10])
let steps = 1000*(implied[0,14] - implied[1,15])
let min_step_mv = vecmin(steps)
let max_step_mv = vecmax(steps)
let divider_ua = -1e6*idivider
print vout_code8 step_mv lower_6_mv lower_10_mv min_step_mv max_step_mv divider_ua
.endc
.end
