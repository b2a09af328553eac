sugar-lift regulating from the pump's running state
.include cells/sugar_lift.spice
.include trim/typical_trim.spice
.param enable_at=100n
.include benches/stimulus.spice

* start state
* The first valid decision comes 470 ns after EN. By then VOUT has drooped at the load plus
* the divider's 2 uA, and it must still sit above the trip point, or a start-up burst runs.
* At the typical-trim code the drawn core trips between about 2.775 and 2.795 V over the
* corners, so the preset aims at the top of that span. The trim procedure's first run at code 8
* may start below an untrimmed trip point, and the short burst that follows is allowed for in
* the run length. The droop is taken on the low-capacitance output (640 pF), so other corners
* only start higher.
.param decision_at={enable_at + 470n}
.param vdecision=2.795
.param vstart={vdecision + (iload + 2u)*decision_at/640p}
.include benches/running.spice

* run length
* The window opens at the toggle after the first one and holds eight pump intervals at full
* load, two below it. An interval is the droop after one toggle of 12 pF with cap high, with
* a little added for the decision grid. Before the first toggle the output must fall to a trip
* point up to 25 mV below vdecision, and with cap high (790 pF) it starts that fall higher and
* falls slower.
.param intervals={iload >= 40u ? 8 : 2}
.param interval={13.2p*(2*vdd - 2.80)/(iload + 2u) + 10n}
.param approach={790p*(vstart - vdecision + 25m)/(iload + 2u) - decision_at}
.param stop={decision_at + approach + (intervals + 4)*interval}

* toggle counter
* The run stops soon after the last toggle that the window can need, and stop is only the
* fallback. A smooth logic copy of PHA and a 10 ns lag of it differ only after an edge, and
* their difference integrated over 10 ns adds one volt to v(count) for each PHA edge, without
* loading PHA. A capacitor's own current would ring under the trapezoidal rule and count
* falsely. From 20 uA up the window may open several toggles later, when the trip point sits
* above the preset and the first valid decisions run a short burst.
bphase phase_level 0 v=0.5*(1 + tanh(20*(v(xdut.pha) - {vdd/2})))
rlag phase_level phase_lag 10k
clag phase_lag 0 1p
bcount 0 count i=1e8*abs(v(phase_level) - v(phase_lag))
ccount count 0 1
rcount count 0 1T
.save v(count) v(xdut.tap)
.csparam count_stop={intervals + (iload >= 20u ? 6 : 2) - 0.1}

* The step is held to 0.5 ns, because the latch resolves within one longer step and its
* decision then follows where the steps fall. Nothing in the tracking ramp limits the step.
.param tmax=0.5n
.tran 1n {stop} 0 {tmax}
.control
stop when v(count) > $&count_stop
run
rusage time totiter traniter tranpoints accept rejected
set wr_singlescale
set wr_vecnames
wrdata record.txt v(vout) v(vdd) v(clk) v(en) v(xdut.dec) v(xdut.pha) i(vdd) i(vload) v(xdut.tap)
.endc
.end
