sugar-lift from enable at code 8 and 25 uA
.include cells/sugar_lift.spice
.param trim_code=8 iload=25u enable_at=100n
.include benches/stimulus.spice

.ic v(vout)=0
.param tmax=5n
.tran 1n 7.1u 0 {tmax}
.control
run
rusage time totiter traniter tranpoints accept rejected
set wr_singlescale
set wr_vecnames
wrdata record.txt v(vout) v(vdd) v(clk) v(en) v(xdut.dec) v(xdut.pha) i(vdd) i(vload)
.endc
.end
