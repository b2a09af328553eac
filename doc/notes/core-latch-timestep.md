# Core: latch decisions followed the time step

With the default step of the offset bench (1 ns) and of osloop (0.7 ns), the latch resolved within a single time step, and its decision near the trip point depended on where the steps fell. In osloop at ss_cold the comparator decided both ways on a constant input 5 mV below VREF, although L1 - L2 read +15 mV before every PHL rise. The offset search on the new loop found no trip point within ±7.9 mV, while the same deck with the step held to 0.1 ns, 0.05 ns or 0.2 ns read -0.05, -0.07 and -0.06 mV. Both benches now hold the step to 0.1 ns. Offset figures taken at the old step, the 2.3 mV sigma of the first cut included, carry this error and are not comparable with the new ones.

Shown by `signoff sim signoff/sugar_lift.toml offset --corner tt --samples 0` with `tran 0.1n 522n 0 STEP` in a scratch copy of the deck, and by osloop at ss_cold with `tran 0.1n 520n 0 0.05n`.
