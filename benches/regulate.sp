sugar-lift regulating from a preset output
.include cells/sugar_lift.spice
.include trim/typical_trim.spice
.param enable_at=100n
.include benches/stimulus.spice

* run length
* The post script needs two whole pump intervals after regulation is seen. One
* interval is about Cfly (2 VDD - VOUT) over the load plus the divider's 2 uA,
* 4.8 us at no load, so the run is sized from the load.
.param interval={12p*max(2*vdd - 2.9, 0.3)/(iload + 2u)}
.param stop={1.5u + 3.5*interval}

* regulated state
.ic v(vout)=2.80

.tran 1n {stop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata record.txt v(vout) v(vdd) v(clk) v(en) v(xdut.dec) v(xdut.pha) i(vdd) i(vload)
.endc
.end
