sugar-lift regulating from a preset output
.include cells/sugar_lift.spice
.include trim/typical_trim.spice
.param enable_at=100n
.include benches/stimulus.spice

* run length
* The preset output sits 10 mV above the target, so the first decision after
* the enable wait reads high and no start-up burst runs. The run then allows
* the droop of 15 mV at the load plus the divider's 2 uA, and four and a half
* pump intervals of Cfly (2 VDD - VOUT) each (4.2 us an interval at no load).
* The post script needs two whole intervals after the one that follows the
* first toggle, and that one is about twice as long, because the first toggle
* also empties the charge that the reset state left on the flying capacitors.
.param droop={707p*15m/(iload + 2u)}
.param interval={12p*max(2*vdd - 2.9, 0.3)/(iload + 2u)}
.param stop={1u + droop + 4.5*interval}

* regulated state
.ic v(vout)=2.81

.tran 1n {stop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata record.txt v(vout) v(vdd) v(clk) v(en) v(xdut.dec) v(xdut.pha) i(vdd) i(vload)
.endc
.end
