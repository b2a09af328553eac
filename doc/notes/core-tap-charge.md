# Core: the charge that the clocked core drew from TAP

The kickback row read 0.41 / 0.34 / 0.59 mV (tt / ss_cold / ff_hot) while TAP sat 10 to 15 mV below the level that the divider string gives it. The figure was TAP's largest move from its value just before each phase edge, so a shift that builds up over many periods was subtracted again at every edge. The kickback bench now holds VOUT at 2.83 V, where every decision skips, and at 2.74 V, where every decision pumps, and reads the peak deviation of TAP from its level at time zero, before the clock has run, from 2 us after EN for ten periods. On the design before the change it read 15.12 / 13.01 / 14.63 mV at code 10 (skipping) and 2.87 / 0.79 / 3.94 mV (pumping), against 5 mV, and in the regulate bench at tt TAP's mean lay 10.8 mV (5 uA) and 9.2 mV (50 uA) below the string's level.

## Cause

The charge was split with a scratch deck of the phase generator and the core at tt, with TAP on an ideal source and the charge that the source delivers integrated in windows around the phase edges over ten periods. Its slope against the TAP voltage is the capacitance that TAP recharges every period, and its value at 1.20 V is what is left when TAP sits at VREF.

| Part | Extracted, before | Schematic, before | Extracted, after |
|---|---|---|---|
| Charge a period, TAP at 1.20 V | 1.03 fC | 0.60 fC | -0.05 fC |
| Slope (the gate node's switched capacitance) | 52 fF | 36 fF | 20 fF |
| At the latch edge (PHL rising) | 0.55 fC | 0.55 fC | 0.02 fC |
| Through the latch phase | 0.30 fC | 0.05 fC | 0.00 fC |
| At the start of tracking | 0.25 fC | 0.21 fC | 0.18 fC |
| At the start of the offset phase | -0.09 fC | -0.20 fC | -0.25 fC |

Two things drew the charge. The input gate G1 sits on VREF in the offset phase and on TAP from PHOS falling to PHOS rising, so TAP recharges its whole capacitance every period, about 52 fF on the drawn core, of which the input pair (2 x 4/1 a side, about 19 fF of gate capacitance a finger at the operating point) was most. That is a switched capacitor of about 1 MOhm toward VREF. And when PHL rises the input drains leave the latch nodes for the keepers, which held them 0.28 V lower (1.042 V against 1.323 V at tt), because a keeper of 1/0.5 carried the same current as loads of W/L 20. The drop pulls charge through the pair's gate-drain capacitance and the G1 to Y1 wiring, G1 is still on TAP, and the charge only comes back once G1 is on VREF again, so TAP lost about 0.85 fC a period toward a level of about 1.18 V.

## Attempts

1. G1 on TAP only while tracking, from an SR latch on PHOS and PHL and a NOR gate (a plain NOR of PHOS and PHL glitched in the gap after the latch and drew 0.7 fC), PMOS-only input switches and an input pair of 2 x 2/0.5 a side. On the schematic the charge fell to 0.13 fC at 1.20 V with a slope of 14 fF. On the drawn core it was 1.01 fC with 27 fF, because the switch opened two gate delays after the drains were isolated, so part of the drain step still came from TAP, and the two new nets that cross the core (71 fF of wiring) put the core current up from 38.1 to 43.7 uA at tt (osloop bench). The kickback row read 11.6 / 10.4 / 12.9 mV at code 10. The static benches (noise and the tracking gain) also needed the latch's state forced. Dropped.
2. The switch timing kept, the keepers widened to four 2.5/0.5 fingers a side with their switch on the source side as before, PMOS-only input switches of 0.84 um with 0.42 um dummies, and the input pair at 2 x 2/0.5 a side (W/L 8 as before). The drains now step down 41 mV at the latch. On the drawn core the charge was -0.05 fC at 1.20 V with a slope of 20 fF, and the kickback row read 4.36 mV at tt at code 10. But the keeper's source node floats in the offset phase, and the wider keepers fed charge into the drains there, so the offset loop's first phase after a step ended 0.46 mV (1.5%) away from its final value at ss_cold, and offset_settle read -16.5 ns at ss_cold (2.09 ns at ff_hot).
3. As 2, with each keeper's switch moved to its drain, so the keeper is a diode from VDD that is switched onto its drain while the drains are isolated and leaves the loop alone in the offset phase. This is the design.

The input pair's mismatch is cancelled by the loop (its term in the offset budget read zero), so the smaller pair leaves the offset figure to the latch terms. The NMOS halves of the input switches conducted little at 1.2 V and ss_cold and only added channel and junction charge.

## Result

With the third attempt the charge at 1.20 V is -0.05 fC a period and the slope 20 fF on the drawn core, so what is left on TAP is mostly the switched capacitor toward VREF, which pulls TAP toward VREF in proportion to VOUT's distance from the trip point and does not move the trip point itself.

| Figure, code 9 | tt | ss_cold | ff_hot |
|---|---|---|---|
| kickback_mv (the larger of the two records) | 3.50 | 3.65 | 2.85 |
| TAP's mean less the string's level, VOUT at 2.83 V (skipping) | -3.12 | -2.78 | -1.76 |
| TAP's mean less the string's level, VOUT at 2.74 V (pumping) | +2.80 | +3.53 | +2.73 |
| offset_settle, ns (11.16 / 10.77 / 8.24 before) | 1.69 | 6.85 | 3.34 |
| tracking gain (4.10 / 4.00 / 3.66 before) | 3.98 | 3.84 | 3.58 |

The production trim now reads 2.8103 V at code 8 (2.8284 V before), so the typical-trim code is 9 instead of 10, and the trimmed part reads 2.7921 V (`make trim`). The model bench's clocked trip run puts the trip 2.65 mV high at TAP, the same as the offset bench's static figure of the nominal core (2.66 mV), where the two read 12.9 and 2.8 mV before. In the regulate bench TAP's mean now lies within 0.82 mV of the string's level at 5 and 50 uA and every corner (-0.82 / +0.16 / -0.34 mV at 5 uA and -0.50 / +0.16 / +0.05 mV at 50 uA, tt / ss_cold / ff_hot), against 9 to 11 mV before. The no-load current is 56.7 uA (57.3 uA before) and the offset after cancellation 1.53 mV sigma over the 30 seeds (1.87 mV before), both still over their limits. These figures are from CI on 070969b.

The settling margin is smaller because the first offset phase after a correction step now overshoots its final value by about 0.45 mV at tt (1.6% of the step, against 0.4% before) and creeps back over the phase. The lighter loop nodes of the new rows (O and H about 4 and 3 fF less each) are the likely cause, which was not shown. The row still holds at every corner, with the least margin at tt.

Each split is `ngspice -b` on a scratch deck of the phase generator and the core with TAP on a source at 1.17, 1.20 and 1.23 V, built from the header and cells of a run folder of `signoff sim signoff/sugar_lift.toml kickback --corner tt`, with the schematic core or the extracted one. The schematic split was not repeated for the third attempt. The figures of the table above are `signoff sim signoff/sugar_lift.toml kickback --corner tt,ss_cold,ff_hot -j 3` and `signoff sim signoff/sugar_lift.toml osloop --corner tt,ss_cold,ff_hot -j 3` on 070969b, and `make trim` on the same design.
