# Core: offset-loop compensation

The loop has two poles, the hold capacitors fed by the aux pair and the latch nodes, which sit at 25 to 40 MHz with a tracking gain near 4.5. Without compensation the held correction overshot by about 50% and the settling margin was -19 ns at ss_cold. We kept a res_high_po of about 9 kOhm in series with each hold capacitor, which puts a zero near the latch-node pole. The correction pair takes its gates from the switch side of the resistor, and no current flows in the resistor once the switch opens, so the held value is unchanged. The overshoot is now 2 to 4% and the margin 0.8 ns at ss_cold, 4.2 ns at tt and 7.6 ns at ff_hot. A separate hold window (PHOS delayed by four delay cells) and an equalizer on the aux outputs are no longer needed, because the latch nodes are balanced before PHOS rises.

Shown by `signoff sim signoff/sugar_lift.toml osloop --corner ss_cold`.
