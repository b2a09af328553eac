* divider ratio at every code, output held at 2.80 V
.include cells/sugar_lift.spice

vdd vdd 0 {vdd}
vout vout 0 2.80

* code bits through kit inverters
.param code=0
vb0 nb0 0 {vdd*(1 - (code - 2*floor(code/2)))}
vb1 nb1 0 {vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
vb2 nb2 0 {vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
vb3 nb3 0 {vdd*(1 - floor(code/8))}
xi0 nb0 0 0 vdd vdd t0 sky130_fd_sc_hd__inv_2
xi1 nb1 0 0 vdd vdd t1 sky130_fd_sc_hd__inv_2
xi2 nb2 0 0 vdd vdd t2 sky130_fd_sc_hd__inv_2
xi3 nb3 0 0 vdd vdd t3 sky130_fd_sc_hd__inv_2

xdivider vout 0 vdd t0 t1 t2 t3 tap divider

.control
set numdgt=10
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op
  echo "code = $code"
  let tap_v = v(tap)
  let vout_v = v(vout)
  let divider_a = -i(vout)
  print tap_v vout_v divider_a
end
.endc
.end
