sugar-lift start-up from 0 V at 50 uA with 1 nF more on VOUT
.include cells/sugar_lift.spice
.include trim/typical_trim.spice
.param iload=50u
.param cextra=1n
.param enable_at=100n
.include benches/stimulus.spice

* extra capacitance, an off-macro load, so a plain capacitor
cextra vout 0 {cextra}

* The post script reads the final mean from after 5 us, and the start-up is about
* (707p + cextra)/707p times longer than on the macro alone, so the run goes to 14 us.
.ic v(vout)=0
.param tmax=0.5n
.tran 1n 14u 0 {tmax}
.control
run
rusage time totiter traniter tranpoints accept rejected
set wr_singlescale
set wr_vecnames
wrdata record.txt v(vout) v(vdd) v(clk) v(en) v(xdut.dec) v(xdut.pha) i(vdd) i(vload)
.endc
.end
