sugar-lift regulating at 50 uA with 1 nF more on VOUT
.include cells/sugar_lift.spice
.include trim/typical_trim.spice
.param iload=50u
.param cextra=1n
.param enable_at=100n
.include benches/stimulus.spice

* extra capacitance, an off-macro load, so a plain capacitor
cextra vout 0 {cextra}

* start state and run length as in benches/regulate.sp, with the output capacitance grown by cextra
.param decision_at={enable_at + 470n}
.param vdecision=2.795
.param vstart={vdecision + (iload + 2u)*decision_at/(640p + cextra)}
.include benches/running.spice
.param intervals={iload >= 40u ? 8 : 2}
.param interval={13.2p*(2*vdd - 2.80)/(iload + 2u) + 10n}
.param approach={(790p + cextra)*(vstart - vdecision + 25m)/(iload + 2u) - decision_at}
.param stop={decision_at + approach + (intervals + 4)*interval}

* toggle counter, as in benches/regulate.sp
bphase phase_level 0 v=0.5*(1 + tanh(20*(v(xdut.pha) - {vdd/2})))
rlag phase_level phase_lag 10k
clag phase_lag 0 1p
bcount 0 count i=1e8*abs(v(phase_level) - v(phase_lag))
ccount count 0 1
rcount count 0 1T
.save v(count) v(xdut.tap)
.csparam count_stop={intervals + (iload >= 20u ? 6 : 2) - 0.1}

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
