# Core: offset bench

A slow ramp with 0.5 mV per period over +-6.5 mV needed 26 decisions and about 1 min 50 s of CPU a sample. The bench now runs a binary search. After each decision the tap moves toward the trip point by 4 mV and by half as much each period after, so six decisions cover +-7.9 mV and end with a 0.125 mV step. The trip point is the middle of the highest tap at which DEC read high and the lowest at which it read low, and the measure (measure/comparator.tcl) fails unless they lie within 0.5 mV of each other. The ideal sources of the search move every node of the tap network (the 30 kOhm source and both capacitors), so the tap follows at once while the core still sees 30 kOhm and 1.75 pF. The tap is read 0.5 ns before PHOS falls, since the input switches kick it at the edges.

The search starts with the decision at 255 ns, and the measure reads decisions from the third offset phase after ENA rises. Decisions one period earlier disagreed with the later ones by up to 0.5 mV in mismatch samples, because the hold capacitors' common mode was still coming down from VDD. With five decisions, five of 30 samples ended with brackets just over 0.5 mV, so a sixth was added.

An extra 3 mV source in series with the core's TAP pin moved the result from -0.56 to 2.48 mV, a shift of 3.04 mV.

Shown by `signoff sim signoff/sugar_lift.toml offset --corner tt --samples 2`, with and without the series source in a scratch copy of the deck.

## Wider search on the drawn core

On the drawn core 7 of the 30 samples tripped beyond the search's 7.9 mV, so offset_sigma could not be measured. Starting the halving search at 8 mV did not mend it. Three samples then failed the 0.5 mV bracket (-0.57 mV low against 0.49 mV high in sample 5), because the steps down came out about 10% smaller than the steps up, and a halving search whose first step is a little long can never come back across the trip point. The cause of the shortfall was not isolated. The kickback that the 30 kOhm and 1.75 pF tap network carries from one period to the next (about 50 ns) is the likely one, since it would shift each reading by a few tenths of a millivolt. The steps ran 8.0 mV up and then 3.64, 1.76, 0.87, 0.43 and 0.22 mV down in sample 14. The search now shrinks each step to 0.55 of the last one, starting at 8 mV, so the steps left always add up to more than the last one taken, and seven steps cover +-17 mV and end with a 0.22 mV step. The deck runs 622 ns instead of 522 ns, about 80 s a sample on the drawn core (30 samples in about 20 minutes on two cores). Every one of the 30 samples now gives a figure, and the 27 that the old search also measured moved by at most 0.21 mV.

Shown by `signoff sim signoff/sugar_lift.toml offset --corner tt -j 2` with each search (30 samples each): sigma 2.98 mV, mean 2.96 mV, from -3.40 to 8.17 mV with the slower search.
