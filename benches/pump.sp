* pump: doubler driven through standard cells, regulated and from an empty output
.include cells/sugar_lift.spice
.param iload=5u
.param idivider=2u

* supplies
vdd vdd 0 {vdd}
vddheld vddheld 0 {vdd}

* regulated phase pattern
* A toggle every period for ten periods, then every other period. The phases come from
* complementary patterns through matched buffers and the phase generator's final and2_4.
vreg regpattern 0 pwl(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0 150n 0 150.2n {vdd} 200n {vdd} 200.2n 0
+ 250n 0 250.2n {vdd} 300n {vdd} 300.2n 0 350n 0 350.2n {vdd} 400n {vdd} 400.2n 0 450n 0 450.2n {vdd}
+ 500n {vdd} 500.2n 0 600n 0 600.2n {vdd} 700n {vdd} 700.2n 0 800n 0 800.2n {vdd} 900n {vdd} 900.2n 0)
vregn regpatternn 0 pwl(0 {vdd} 50n {vdd} 50.2n 0 100n 0 100.2n {vdd} 150n {vdd} 150.2n 0 200n 0 200.2n {vdd}
+ 250n {vdd} 250.2n 0 300n 0 300.2n {vdd} 350n {vdd} 350.2n 0 400n 0 400.2n {vdd} 450n {vdd} 450.2n 0
+ 500n 0 500.2n {vdd} 600n {vdd} 600.2n 0 700n 0 700.2n {vdd} 800n {vdd} 800.2n 0 900n 0 900.2n {vdd})
xregbuf regpattern 0 0 vdd vdd reg_x sky130_fd_sc_hd__buf_2
xregbufn regpatternn 0 0 vdd vdd reg_xn sky130_fd_sc_hd__buf_2
xrega reg_x vdd 0 0 vdd vdd pha_reg sky130_fd_sc_hd__and2_4
xregb reg_xn vdd 0 0 vdd vdd phb_reg sky130_fd_sc_hd__and2_4
xhelda reg_x vdd 0 0 vdd vdd pha_held sky130_fd_sc_hd__and2_4
xheldb reg_xn vdd 0 0 vdd vdd phb_held sky130_fd_sc_hd__and2_4

* start-up phases, as the phase generator makes them
* Both phases are low until ENA rises at 25 ns, which raises PHB. After the eight-period
* wait the burst swaps the phases on every clock edge from 425 ns.
vena enable 0 pulse(0 {vdd} 25n 0.2n 0.2n 2u 4u)
vtoggle toggle 0 pulse(0 {vdd} 425n 0.2n 0.2n 24.8n 50n)
vtogglen togglen 0 pulse({vdd} 0 425n 0.2n 0.2n 24.8n 50n)
xenabuf enable 0 0 vdd vdd ena sky130_fd_sc_hd__buf_2
xtogbuf toggle 0 0 vdd vdd pump_x sky130_fd_sc_hd__buf_2
xtognbuf togglen 0 0 vdd vdd pump_xn sky130_fd_sc_hd__buf_2
xstarta pump_x ena 0 0 vdd vdd pha_start sky130_fd_sc_hd__and2_4
xstartb pump_xn ena 0 0 vdd vdd phb_start sky130_fd_sc_hd__and2_4

* regulated pump
xreg vdd 0 vout_reg pha_reg phb_reg doubler
iloadreg vout_reg 0 {iload+idivider}
.ic v(vout_reg)=2.8 v(xreg.flya)={vdd} v(xreg.flyb)=2.8 v(xreg.well)=2.8
+ v(xreg.gatea)=2.8 v(xreg.gateb)={2.8-0.9*vdd} v(xreg.kicka)={vdd} v(xreg.kickb)={1.9*vdd}

* pump into a held output
* An ideal source holds VOUT at 2.80 V, so its current is the charge the pump delivers.
xheld vddheld 0 vout_held pha_held phb_held doubler
vhold vout_held 0 2.8
.ic v(xheld.flya)={vdd} v(xheld.flyb)=2.8 v(xheld.well)=2.8
+ v(xheld.gatea)=2.8 v(xheld.gateb)={2.8-0.9*vdd} v(xheld.kicka)={vdd} v(xheld.kickb)={1.9*vdd}

* start-up from 0 V
* A resistor stands for the load, because a current sink would pull the empty output below ground.
xstart vdd 0 vout_start pha_start phb_start doubler
rloadstart vout_start 0 {2.8/(iload+idivider)}
.ic v(vout_start)=0

.tran 0.1n 1425n
.save v(vdd) v(vout_reg) v(xreg.flya) v(xreg.flyb) v(xreg.well) v(xreg.gatea) v(xreg.gateb)
+ v(xreg.kicka) v(xreg.kickb) v(xreg.platea) v(xreg.plateb) v(xreg.sela) v(xreg.selb) v(xreg.prea) v(xreg.preb)
.save v(vout_start) v(xstart.flya) v(xstart.flyb) v(xstart.well) v(xstart.gatea) v(xstart.gateb)
+ v(xstart.kicka) v(xstart.kickb) v(xstart.platea) v(xstart.plateb) v(xstart.sela) v(xstart.selb) v(xstart.prea) v(xstart.preb)
.save i(vhold) i(vddheld)

.control
run

* forward bias of the transfer switches into the common well
let fwd = max(max(v(xreg.flya), v(xreg.flyb)), v(vout_reg)) - v(xreg.well)
let reg = vecmax(fwd)
let fwd = max(max(v(xstart.flya), v(xstart.flyb)), v(vout_start)) - v(xstart.well)
let start = vecmax(fwd)
let well_forward_mv = 1000*max(reg, start)
let well_forward_startup_mv = 1000*start
let well_forward_regulated_mv = 1000*reg
print well_forward_mv well_forward_startup_mv well_forward_regulated_mv

* oxide stress
* Thick oxide: gate against either channel end of every g5v0d10v5 device. 1.8 V devices:
* the kick switches and the final driver stages. The decode gates ahead of them see only
* logic levels.
let fa = v(xreg.flya)
let fb = v(xreg.flyb)
let ga = v(xreg.gatea)
let gb = v(xreg.gateb)
let ka = v(xreg.kicka)
let kb = v(xreg.kickb)
let pa = v(xreg.platea)
let pb = v(xreg.plateb)
let sa = v(xreg.sela)
let sb = v(xreg.selb)
let ra = v(xreg.prea)
let rb = v(xreg.preb)
let wl = v(xreg.well)
let out = v(vout_reg)
let vd = v(vdd)
let thick = max(max(abs(kb - vd), abs(kb - fa)), max(abs(ka - vd), abs(ka - fb)))
let thick = max(thick, max(max(abs(gb - ga), abs(gb - out)), max(abs(ga - out), abs(ga - fa))))
let thick = max(thick, max(abs(gb - fb), max(abs(fb - wl), abs(fb - fa))))
let thick = max(thick, max(abs(fa - wl), max(abs(out - vd), abs(out - wl))))
let thick = max(thick, max(max(abs(sa - wl), abs(sa - fa)), max(abs(sb - wl), abs(sb - fb))))
let thin = max(max(abs(ka - vd), abs(kb - vd)), abs(ka - kb))
let thin = max(thin, max(max(abs(pa), abs(pb)), max(abs(vd - pa), abs(vd - pb))))
let thin = max(thin, max(max(abs(ra), abs(rb)), max(abs(vd - ra), abs(vd - rb))))
let gate_stress_v = vecmax(thick)
let thin_stress_v = vecmax(thin)
let fa = v(xstart.flya)
let fb = v(xstart.flyb)
let ga = v(xstart.gatea)
let gb = v(xstart.gateb)
let ka = v(xstart.kicka)
let kb = v(xstart.kickb)
let pa = v(xstart.platea)
let pb = v(xstart.plateb)
let sa = v(xstart.sela)
let sb = v(xstart.selb)
let ra = v(xstart.prea)
let rb = v(xstart.preb)
let wl = v(xstart.well)
let out = v(vout_start)
let vd = v(vdd)
let thick = max(max(abs(kb - vd), abs(kb - fa)), max(abs(ka - vd), abs(ka - fb)))
let thick = max(thick, max(max(abs(gb - ga), abs(gb - out)), max(abs(ga - out), abs(ga - fa))))
let thick = max(thick, max(abs(gb - fb), max(abs(fb - wl), abs(fb - fa))))
let thick = max(thick, max(abs(fa - wl), max(abs(out - vd), abs(out - wl))))
let thick = max(thick, max(max(abs(sa - wl), abs(sa - fa)), max(abs(sb - wl), abs(sb - fb))))
let thin = max(max(abs(ka - vd), abs(kb - vd)), abs(ka - kb))
let thin = max(thin, max(max(abs(pa), abs(pb)), max(abs(vd - pa), abs(vd - pb))))
let thin = max(thin, max(max(abs(ra), abs(rb)), max(abs(vd - ra), abs(vd - rb))))
let gate_stress_v = max(gate_stress_v, vecmax(thick))
let thin_stress_v = max(thin_stress_v, vecmax(thin))
print gate_stress_v thin_stress_v

* output at the end of the start-up burst
let startup_vout_v = v(vout_start)[length(v(vout_start)) - 1]
print startup_vout_v

* sample on a 0.1 ns grid
linearize v(vdd) v(xreg.flya) v(xreg.flyb) i(vhold) i(vddheld)
let step = 0.1n

* recharge at the end of every charging half
* Just before a toggle the flying node that was charging is the lower one.
let ends = vector(14)
let ends[0] = 49.9n
let ends[1] = 99.9n
let ends[2] = 149.9n
let ends[3] = 199.9n
let ends[4] = 249.9n
let ends[5] = 299.9n
let ends[6] = 349.9n
let ends[7] = 399.9n
let ends[8] = 449.9n
let ends[9] = 499.9n
let ends[10] = 599.9n
let ends[11] = 699.9n
let ends[12] = 799.9n
let ends[13] = 899.9n
let recharge = -1
let k = 0
while k < 14
  let n = floor(ends[k]/step + 0.5)
  let low = v(xreg.flya)[n]
  if v(xreg.flyb)[n] < low
    let low = v(xreg.flyb)[n]
  end
  if v(vdd)[n] - low > recharge
    let recharge = v(vdd)[n] - low
  end
  let k = k + 1
end
let recharge_mv = 1000*recharge

* charge per toggle at full rate, toggles 3 to 10
* overhead_pc is the supply charge beyond twice the delivered charge, drive_ua the same at 20 MHz.
let first = floor(149.9n/step + 0.5)
let last = floor(549.9n/step + 0.5)
let qout = mean(i(vhold)[first,last])*(last - first)*step/8
let qsupply = -mean(i(vddheld)[first,last])*(last - first)*step/8
let charge_pc = 1e12*qout
let overhead_pc = 1e12*(qsupply - 2*qout)
let drive_ua = 1e6*20e6*(qsupply - 2*qout)

print recharge_mv charge_pc overhead_pc drive_ua
.endc
.end
