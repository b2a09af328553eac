# Core: offset bench

A slow ramp with 0.5 mV per period over +-6.5 mV needed 26 decisions and about 1 min 50 s of CPU a sample. The bench now runs a binary search. After each decision the tap moves toward the trip point by 4 mV and by half as much each period after, so six decisions cover +-7.9 mV and end with a 0.125 mV step. The trip point is the middle of the highest tap at which DEC read high and the lowest at which it read low, and the measure (measure/comparator.tcl) fails unless they lie within 0.5 mV of each other. The ideal sources of the search move every node of the tap network (the 30 kOhm source and both capacitors), so the tap follows at once while the core still sees 30 kOhm and 1.75 pF. The tap is read 0.5 ns before PHOS falls, since the input switches kick it at the edges.

The search starts with the decision at 255 ns, and the measure reads decisions from the third offset phase after ENA rises. Decisions one period earlier disagreed with the later ones by up to 0.5 mV in mismatch samples, because the hold capacitors' common mode was still coming down from VDD. With five decisions, five of 30 samples ended with brackets just over 0.5 mV, so a sixth was added.

An extra 3 mV source in series with the core's TAP pin moved the result from -0.56 to 2.48 mV, a shift of 3.04 mV.

Shown by `signoff sim signoff/sugar_lift.toml offset --corner tt --samples 2`, with and without the series source in a scratch copy of the deck.
