# Core: offset-loop settling with the new aux amplifier

The loop's second pole is the tracking node, the latch node L joined to the input drain Y through the drain switch. Its time constant is far longer than the 2.5 ns that the plan assumed. An AC run of the core held in tracking, with the loop open at the correction gates, gave 6.3 ns at tt and 8.4 ns at ss_cold for the first layout of the new loop (aux pair 3 um by 1 um, two fingers a side), and 3.6 ns at tt with the aux pair removed. The aux gates had nearly doubled the node capacitance, partly through the Miller gain of the aux pair while its outputs were free.

Three changes brought the settling back inside the phase:

- The aux outputs are shorted while PHOS is low, which removes the Miller term while tracking (4.3 ns at tt, 5.5 ns at ss_cold) and stops the aux pair from integrating the tracking signal onto its outputs.
- The keepers hold the input drains near their tracking level during the latch phase. The first cut's keepers pulled them to VDD, and at ss_cold the drains then took about 8 ns of the next offset phase to come down.
- The aux pair is wide and short (6 um by 0.5 um) for weak-inversion gain at a 7.2 uA tail, and the delayed latch phase is shorter at ss_cold (see core-tracking-delay.md).

The series resistor in front of each hold capacitor (about 9 kOhm) still places a zero near the tracking pole. A longer one raised the loop's crossover in the AC runs, but the held value behind it then settled with the resistor's own time constant, about Rz C(hold), which the transient runs showed as a slow tail.

| settle_margin_ns | tt | ss_cold | ff_hot |
|---|---|---|---|
| schematic | 8.49 | 10.58 | 10.79 |
| 20 fF more on each side of Y, L, O and H | 0.03 | 3.17 | 7.35 |

The first row is from `signoff sim signoff/sugar_lift.toml osloop --corner CORNER`. The second row is from the same deck with eight 20 fF capacitors from xcore.y1, y2, xcore.xcomp.l1, l2, xcore.xloop.o1, o2, h1 and h2 to ground, in a scratch copy of the configuration. The capacitors are not in the cells. The margin at tt with the added wiring is close to zero, so the extracted core must be checked before the layout is closed.
