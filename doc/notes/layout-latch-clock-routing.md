# Layout: clocked routing past the latch nodes

The drawn core gave the two latch nodes different clocked neighbours. L1 coupled 2.9 fF to ISO and 2.8 fF to ISOB, L2 coupled 1.2 fF and 0.1 fF, and L2 alone coupled about 1.4 fF each to SN and RN. With that wiring the offset bench found no trip point (`signoff sim signoff/sugar_lift.toml offset --corner tt --samples 0 -j 1` printed that the decisions never change). The note on clock coupling at the latch nodes gives the scratch runs that tied this to the coupling.

Most of it came from the metal4 trunks. The router kept other nets out of the slot beside a matched trunk only, so ISO and ISOB took the slots two away from the L1 trunk, and SN and RN the slots two away from the L2 trunk. Those trunks also ran across the outer latch and load fingers, which belong to L1 in every row. The rest came from tracks where a clocked net sat one empty track from one net of a pair.

## Fix

The layout script now keeps every trunk that is not of a matched pair at least 12 slots (9.6 um) from a matched trunk wherever their spans overlap, which puts the clocked trunks outside the latch rows. In each channel a VSS track is drawn between a matched net and a clocked net, in place of the empty track where there is one. It runs across both rows of the channel and joins the VSS trunk. The latch tail, the drain-switch sources, the write-stack nodes and the keeper sources now count as clocked nets, since they move at the latch instant too. No device, size or placement changed.

## Results

Coupling read from build/extracted/core.spice after `signoff extract signoff/core.toml core`, summing every extracted capacitor between the two nets with a short script kept outside the project. The sum is over the clocked nets in the first table.

| Clocked net | L1 before (fF) | L2 before (fF) | L1 after (fF) | L2 after (fF) |
|---|---|---|---|---|
| ISO | 2.909 | 1.238 | 0.155 | 0.154 |
| ISOB | 2.760 | 0.080 | 0.024 | 0.021 |
| PHL | 0.161 | 0.151 | 0.166 | 0.159 |
| EQ | 0.030 | 0.135 | 0.032 | 0.135 |
| EQB | 0.040 | 0.053 | 0.045 | 0.058 |
| WE | 0.035 | 0.032 | 0.004 | 0.008 |
| SN | 0.316 | 1.425 | 0.112 | 0.001 |
| RN | 0.011 | 1.467 | 0.005 | 0.124 |
| DS1 | 1.337 | 1.332 | 1.282 | 0.920 |
| DS2 | 0.546 | 2.473 | 0.492 | 1.576 |
| LT | 0.483 | 1.185 | 0.483 | 0.825 |
| WS1 | 0.148 | 0.001 | 0.155 | 0.004 |
| WR1 | 0.317 | 0.207 | 0.321 | 0.220 |
| Sum of differences | 10.07 | | 2.50 | |

| Pair | Sum of differences before (fF) | after (fF) | Largest after (fF) |
|---|---|---|---|
| L1/L2 | 10.07 | 2.50 | 1.08 (DS2) |
| Y1/Y2 | 0.81 | 0.72 | 0.36 (KS1, mirrored by 0.29 on KS2) |
| H1/H2 | 0.05 | 0.04 | 0.02 |
| K1/K2 | 0.02 | 0.02 | 0.01 |
| O1/O2 | 0.04 | 0.04 | 0.01 |
| G1/G2 | 0.05 | 0.02 | 0.01 |

| Run | Before | After |
|---|---|---|
| offset at tt, no mismatch | decisions never change | offset_mv 2.29 |
| regulate at tt, 50 uA | vout_mean 2.906 V, pump_duty_pct 100 | vout_mean 2.825 V, ripple_mv 31.7, pump_duty_pct 33.3 |
| regulate at ss_cold, 50 uA | pump_duty_pct 100, 2.838 V | no pump for 1.6 us, VOUT fell to 2.752 V, no regulated window |
| regulate at ff_hot, 50 uA | 2.862 V, ripple_mv 82.5 | vout_mean 2.872 V, ripple_mv 110.6, pump_duty_pct 75 |
| osloop at tt, settle_margin_ns and tracking_gain | 8.15, 4.10 | 7.47, 4.10 |
| osloop at ss_cold | 3.02, 4.00 | 4.22, 4.00 |
| osloop at ff_hot | 4.82, 3.66 | 10.86, 3.66 |

The commands were `signoff sim signoff/sugar_lift.toml offset --corner tt --samples 0 -j 1`, `signoff sim signoff/sugar_lift.toml regulate --corner CORNER --at iload=50u -j 1` and `signoff sim signoff/sugar_lift.toml osloop --corner CORNER -j 1`. The regulate figures before the fix are those of the note on clock coupling at the latch nodes, the osloop figures before it those of the core layout document, and the offset before the fix was rerun on the previous layout. `signoff run signoff/core.toml -j 1` still ends SIGNOFF PASS.

## Still open

The drain-switch sources are the largest term left. L2 couples 1.58 fF to DS2 and L1 1.28 fF to DS1, and the cross terms are 0.92 fF and 0.49 fF. The latch tail couples 0.34 fF more to L2. Both come from inside the rows, where the diode-load order (side 2 nearest the axis in each half) and the single latch-tail and equalizer devices are not symmetric, so shields in the channels cannot reach them. Swapping the diode fingers to 1 2 2 1 in each half made DS worse (1.45 fF of difference on DS2), so we kept the present order. The whole macro regulates at tt but not at ss_cold or ff_hot, where the error has opposite signs, so a fixed latch offset does not explain it on its own.
