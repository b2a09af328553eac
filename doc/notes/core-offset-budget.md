# Core: offset budget by threshold shifts

Each matched group was measured by shifting one side's threshold by 5 mV (a 5 mV source in series with the gates of that side's devices, in a scratch copy of the cells) and reading the trip point with the offset bench's search, at tt and without mismatch. The trip shift per mV of threshold, times the group's sigma of the difference between its sides, gives the group's term. The sigma of each device's threshold is the kit's mismatch model, sw_mm_vth0 divided by the square root of W L (3.356 mV um for nfet_01v8, 5.456 for nfet_01v8_lvt, 5.856 for pfet_01v8 and 10.89 for pfet_01v8_lvt, in models_global.spice of the kit's combined continuous models, applied in models_fet.spice, with the geometry factor that nfet_01v8 applies to it). A side's sigma is the device's divided by the square root of its fingers, and the difference between the sides is the square root of 2 times that. The two input switches on one gate were shifted together and counted as one side.

The circuit is the one of this commit (loop rebuilt, comparator latch at the first cut's sizes). The search ends on a 0.125 mV step, so a shift below 0.025 mV per mV reads as zero. That bounds a group's term at 0.035 times its device sigma, which is up to 0.9 mV for the 0.15 um switches. Those terms are therefore not resolved by these runs.

| Group | Device | W x L (um) | Per side | sigma(Vth) per device (mV) | Trip shift per mV | Term, sigma (mV) |
|---|---|---|---|---|---|---|
| input pair (xmi) | nfet_01v8 | 4 x 1 | 2 | 1.84 | 0.000 | 0.00 |
| correction pair (xmc) | nfet_01v8_lvt | 2 x 0.5 | 2 | 5.46 | 0.000 | 0.00 |
| aux pair (xma) | nfet_01v8 | 6 x 0.5 | 2 | 2.22 | 0.258 | 0.57 |
| aux loads (xmp) | pfet_01v8_lvt | 4 x 2 | 2 | 3.85 | 0.070 | 0.27 |
| latch pair (xml) | nfet_01v8 | 1 x 1 | 2 | 4.52 | 0.165 | 0.75 |
| cross-coupled PMOS (xmx) | pfet_01v8_lvt | 0.5 x 0.5 | 8 | 21.78 | 0.070 | 0.76 |
| diode PMOS (xmd) | pfet_01v8_lvt | 0.5 x 0.5 | 12 | 21.78 | 0.001 | 0.01 |
| input switches, NMOS (xmsa, xmsb) | nfet_01v8 | 0.84 x 0.15 | 2 | 24.33 | 0.000 | 0.00 |
| input switches, PMOS (xmsa, xmsb) | pfet_01v8 | 1.68 x 0.15 | 2 | 11.67 | 0.000 | 0.00 |
| hold switch, NMOS (xmh) | nfet_01v8 | 0.84 x 0.15 | 1 | 24.33 | 0.000 | 0.00 |
| hold switch, PMOS (xmh) | pfet_01v8_lvt | 1.68 x 0.35 | 1 | 14.20 | 0.000 | 0.00 |
| drain switches (xmis) | pfet_01v8_lvt | 2 x 0.35 | 2 | 13.02 | 0.000 | 0.00 |
| diode switch (xmds) | pfet_01v8 | 4 x 0.15 | 1 | 7.56 | 0.000 | 0.00 |

The measured terms add to 1.24 mV (root sum of squares), against 1.67 mV sigma over the 30 seeds. The loop cancels the input pair, the correction pair, the diode PMOS and the switches' thresholds as expected. The largest terms left are the cross-coupled PMOS (0.76 mV) and the latch NMOS pair (0.75 mV), which act on the latch nodes once the diodes are cut and the drains isolated, and the aux pair (0.57 mV), whose offset the loop holds at the input drains and which the front end divides by its tracking gain. The remaining 1.1 mV is most likely the switch terms below the search resolution. The next step is more area in the latch pair and the cross-coupled PMOS, which the tracking-node time constant limits (core-loop-settling.md).

Each run is `signoff sim signoff/sugar_lift.toml offset --corner tt -j 1 --samples 0` from a scratch copy of the worktree with the shifted cell, and the sample sigma is from `signoff sim signoff/sugar_lift.toml offset --corner tt -j 3 --samples 30`.
