sugar-lift re-enabled with the output still charged
.include cells/sugar_lift.spice
.include trim/typical_trim.spice
.param enable_at=1.1u
.include benches/stimulus.spice
.save v(xdut.tap) v(xdut.xdivider.t15)

* EN is low for the first 1.1 us, with VOUT at 2.80 V and the pump nodes where a running pump
* left them, then rises again at the load that the row sets. At 50 uA VOUT has drooped about
* 115 mV by the end of the enable wait, so a start-up burst runs, and the peak after it is
* the figure.
.param vstart=2.80
.include benches/running.spice
* step held for the latch, as in the regulate bench
.param tmax=0.5n
.tran 1n 4u 0 {tmax}

.control
run
rusage time totiter traniter tranpoints accept rejected

* overshoot above the target after EN rises
* At ss_cold and 50 uA the output regulates just under 2.80 V within the run, and a peak below
* the target is no overshoot at all, so the figure stops at zero. peak_v keeps the level.
meas tran peak max v(vout) from=1.1u to=4u
let overshoot_mv = max(0, 1000*(peak - 2.80))
let peak_v = peak

* Every 1.8 V device of the divider has its terminals on VSS, VDD, the code
* lines, the taps or the tree, which lie between VSS and the higher of VDD
* and the top tap, so that span bounds the voltage across any of them.
meas tran supply_peak max v(vdd) from=0 to=1.1u
meas tran tap_peak max v(xdut.xdivider.t15) from=0 to=1.1u
meas tran selected_peak max v(xdut.tap) from=0 to=1.1u
let divider_stress_v = max(supply_peak, max(tap_peak, selected_peak))
print overshoot_mv peak_v divider_stress_v

* record of the burst
set wr_singlescale
set wr_vecnames
wrdata record.txt v(vout) v(vdd) v(clk) v(en) v(xdut.dec) v(xdut.pha) i(vdd) i(vload)
.endc
.end
