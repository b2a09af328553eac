sugar-lift start-up from 0 V at the typical-trim code
.include cells/sugar_lift.spice
.include trim/typical_trim.spice
.param enable_at=100n
.include benches/stimulus.spice

* The post script takes the final mean from a regulated window after the
* start-up limit, so the run goes 1 us past it.
.ic v(vout)=0
* step held for the latch, as in the regulate bench
.param tmax=0.5n
.tran 1n 6.1u 0 {tmax}
.control
run
rusage time totiter traniter tranpoints accept rejected
set wr_singlescale
set wr_vecnames
wrdata record.txt v(vout) v(vdd) v(clk) v(en) v(xdut.dec) v(xdut.pha) i(vdd) i(vload)
.endc
.end
