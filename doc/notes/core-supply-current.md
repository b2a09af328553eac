# Core: where the supply current goes, and what the offset loop can spare

The drawn core took 38.3 uA at tt in the osloop bench against the plan's 16 uA. We split it by putting each group's supply pin on its own 0 V source in a scratch copy of the osloop run deck (extracted core from `signoff sim signoff/sugar_lift.toml osloop --corner tt`, schematic core from the same with `--schematic`) and averaging each source's current over the bench's window (545 to 945 ns).

| Branch from VDD, tt | Extracted (uA) | Schematic (uA) |
|---|---|---|
| latch-node loads (cross-coupled PMOS, diode switches) | 12.52 | 11.12 |
| keepers | 6.76 | 6.19 |
| aux loads (aux tail and common-mode sink) | 10.28 | 10.30 |
| kit cells (ISO and ISOB 3.47, EQ and EQB 1.43, the rest 1.61) | 6.51 | 1.83 |
| set and reset precharge | 1.08 | 0.12 |
| bias branch | 1.16 | 1.16 |
| total | 38.31 | 30.71 |

On the sink side the static branches are the input tail (9.0 uA), the correction tail (5.8 uA), the aux tail (7.6 uA), the common-mode sink (2.65 uA) and the bias branch (1.16 uA), 26.2 uA in all. The input and correction tails run through the latch-node loads while the core tracks and through the keepers while it latches. The latch tail averages 3.15 uA, which is the swing of the latch nodes. The 7.6 uA between the drawn and the schematic core is switching of the extracted wiring, most of it on ISO and ISOB (26 and 23 fF of wiring) and the set and reset nodes (20 and 18 fF).

## What the loop can spare

The offset loop must settle within 1% in its first phase with 20 fF more on each side of Y, L, O and H. We checked every cut with a scratch bench, osloop20, which is the osloop bench with those eight capacitors to VSS, run as `signoff sim signoff/sugar_lift.toml osloop20 --corner CORNER` from a scratch copy of the project whose configuration lists it. Its core current includes the switching of the added capacitors, about 1 uA above the osloop bench. Tail units were removed (a dummy in their place) or narrowed, and the aux tail was narrowed from two 3/1 devices.

| Aux tail, units | Input, correction tail | Sink | Rz (um) | core_idd_ua, tt | margin tt (ns) | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| 6 | 8, 5 | 2 | 10 | 39.24 | 2.10 | 1.08 | 4.25 |
| 6 | 8, 5 | 1 | 10 | 37.75 | 2.05 | 0.46 | 4.34 |
| 6 | 8, 5 | 2, load sources cut (2/0.15 switch) | 10 | | | 0.43 | |
| 6 | 8, 5 | 1, load sources cut (2/0.15 switch) | 10 | 28.42 at ss_cold | | -20.61 | |
| 6 | 8, 5 | 2, load sources cut (4/0.5 switch) | 10 | 39.16 | 1.35 | 0.38 | 3.63 |
| 6 | 8, 5 | 2, load sources cut (4/0.15 switch), as built | 10 | 39.18 | 1.38 | 0.51 | 3.65 |
| 4 | 8, 5 | 2 | 10 | 36.66 | -10.84 | | |
| 4 | 8, 5 | 1 | 10 | 35.17 | -11.21 | | |
| 6 | 5, 3 (narrowed) | 2 | 10 | 34.10 | -11.30 | | |
| 4 | 8, 5 | 1 | 6 | 35.13 | -17.46 | | |
| 4 | 8, 5 | 1 | 15 | 35.21 | 3.06 | -16.43 | |
| 4 | 8, 5 | 1 | 22 | 35.27 | -17.21 | | |
| 4 | 7, 4 | 1 | 15 | 33.08 | 3.81 | -14.33 | |
| 4 | 7, 4 | 1 | 13.5 | 33.06 | -13.83 | 1.44 | -14.76 |
| 4 | 6, 4 | 1 | 15 | 32.08 | 0.03 | | |
| 4 | 5, 3 | 1 | 15 | 29.98 | -16.86 | | |
| 5 | 7, 4 | 1 | 12 | 34.33 | -10.93 | -18.44 | |
| 5 | 7, 4 | 1 | 13.5 | 34.34 | -10.79 | 2.88 | 0.73 |
| 6 | 7, 4 | 1 | 10 | 35.61 | -17.09 | -20.31 | |

The held correction reaches the step in 9 to 12 ns and then either overshoots and decays slowly or creeps up to it, and the first phase ends within 1 to 2% of the final value in every case. A margin therefore either stays positive or drops by a whole phase at once. With the 20 fF added, the design we started from has only 1.1 to 4.3 ns left, and every cut of the aux, input or correction tail moved the end of the first phase out of the band at some corner. The zero resistor trades the two: a longer one damps the overshoot at tt with a smaller aux tail and slows the creep at ss_cold, whose resistors are high. We found no resistor that holds all three corners with less aux current.

The loop's speed follows its currents at fixed capacitance (the latch-node pole is gm1 over the tracking gain times the node capacitance, and the integrator is the aux gm over the hold capacitance), so the current can come down only with the capacitance on Y and L (the aux pair gates, the diode and cross-coupled loads, 20 to 27 fF of wiring a node) or the hold capacitance, which kT/C fixes. Halving the common-mode sink touches the loop least, but it lowers the aux outputs by about 0.1 V (0.83 V at ss_cold). Together with the cut load sources of core-enable-common-mode.md it gave -20.6 ns at ss_cold with the 20 fF added, against 0.43 ns with the sink of two units, so the sink stays at two units. The core takes 38.21 / 29.42 / 48.76 uA at tt / ss_cold / ff_hot (`signoff sim signoff/sugar_lift.toml osloop --corner CORNER`), the same as before, and the no-load row stays open. The cut that the offset loop could take would need its capacitance reduced first, or a loop that settles in fewer time constants than the present one.
