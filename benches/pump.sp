* pump: doubler driven through standard cells, regulated and from an empty output
.include cells/sugar_lift.spice
.param iload=5u
.param idivider=2u

* supplies
vdd vdd 0 {vdd}
vddheld vddheld 0 {vdd}

* phase patterns
* Regulated: a toggle every period for ten periods, then every other period.
vreg regpattern 0 pwl(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0 150n 0 150.2n {vdd} 200n {vdd} 200.2n 0
+ 250n 0 250.2n {vdd} 300n {vdd} 300.2n 0 350n 0 350.2n {vdd} 400n {vdd} 400.2n 0 450n 0 450.2n {vdd}
+ 500n {vdd} 500.2n 0 600n 0 600.2n {vdd} 700n {vdd} 700.2n 0 800n 0 800.2n {vdd} 900n {vdd} 900.2n 0)
* Start-up: both phases low as after reset, then a toggle on every clock edge from 25 ns.
vbursta bursta 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
vburstb burstb 0 pulse(0 {vdd} 50n 0.2n 0.2n 24.8n 50n)

* phase buffers
xrega regpattern 0 0 vdd vdd pha_reg sky130_fd_sc_hd__buf_2
xregb regpattern 0 0 vdd vdd phb_reg sky130_fd_sc_hd__inv_2
xhelda regpattern 0 0 vdd vdd pha_held sky130_fd_sc_hd__buf_2
xheldb regpattern 0 0 vdd vdd phb_held sky130_fd_sc_hd__inv_2
xstarta bursta 0 0 vdd vdd pha_start sky130_fd_sc_hd__buf_2
xstartb burstb 0 0 vdd vdd phb_start sky130_fd_sc_hd__buf_2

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

.tran 0.1n 1000n
.save v(vdd) v(vout_reg) v(xreg.flya) v(xreg.flyb) v(xreg.well)
.save v(vout_start) v(xstart.flya) v(xstart.flyb) v(xstart.well)
.save i(vhold) i(vddheld)

.control
run

* forward bias into the common well
let fwd = v(xreg.flya) - v(xreg.well)
let reg = vecmax(fwd)
let fwd = v(xreg.flyb) - v(xreg.well)
if vecmax(fwd) > reg
  let reg = vecmax(fwd)
end
let fwd = v(vout_reg) - v(xreg.well)
if vecmax(fwd) > reg
  let reg = vecmax(fwd)
end
let fwd = v(xstart.flya) - v(xstart.well)
let start = vecmax(fwd)
let fwd = v(xstart.flyb) - v(xstart.well)
if vecmax(fwd) > start
  let start = vecmax(fwd)
end
let fwd = v(vout_start) - v(xstart.well)
if vecmax(fwd) > start
  let start = vecmax(fwd)
end
let well_forward_mv = 1000*reg
if start > reg
  let well_forward_mv = 1000*start
end
let well_forward_startup_mv = 1000*start
let well_forward_regulated_mv = 1000*reg
print well_forward_mv well_forward_startup_mv well_forward_regulated_mv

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
* drive_ua is the supply charge beyond twice the delivered charge, at 20 MHz.
let first = floor(149.9n/step + 0.5)
let last = floor(549.9n/step + 0.5)
let qout = mean(i(vhold)[first,last])*(last - first)*step/8
let qsupply = -mean(i(vddheld)[first,last])*(last - first)*step/8
let charge_pc = 1e12*qout
let drive_ua = 1e6*20e6*(qsupply - 2*qout)

print recharge_mv charge_pc drive_ua
.endc
.end
