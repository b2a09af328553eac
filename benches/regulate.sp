sugar-lift regulating from a preset output
.include cells/sugar_lift.spice
.include trim/typical_trim.spice
.param enable_at=100n
.include benches/stimulus.spice

* run length
* The preset output sits 10 mV above the target, so the first decision after
* the enable wait reads high and no start-up burst runs. The post script needs
* two whole pump intervals after the one that follows the first toggle, and
* that first toggle steps VOUT by about 22 mV at every corner, against 6 to
* 13 mV for the toggles after it. So the run allows
* the droop of 15 mV to the first toggle and of 25 mV after it, at the load plus
* the divider's 2 uA, and two and a half intervals of Cfly (2 VDD - VOUT).
.param droop={707p*15m/(iload + 2u)}
.param first={707p*25m/(iload + 2u)}
.param interval={12p*max(2*vdd - 2.9, 0.3)/(iload + 2u)}
.param stop={1u + droop + first + 2.5*interval}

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
