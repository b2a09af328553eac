sugar-lift from enable at code 8 and 25 uA
.include cells/sugar_lift.spice
.param trim_code=8 iload=25u enable_at=100n
.include benches/stimulus.spice

* The post script needs two pump intervals after the start-up limit, 5 us after EN, and at
* 25 uA an interval is about 0.35 us at tt.
.ic v(vout)=0
* step held for the latch, as in the regulate bench
.param tmax=0.5n
.tran 1n 6.6u 0 {tmax}
.control
run
rusage time totiter traniter tranpoints accept rejected
set wr_singlescale
set wr_vecnames
wrdata record.txt v(vout) v(vdd) v(clk) v(en) v(xdut.dec) v(xdut.pha) i(vdd) i(vload)
.endc
.end
