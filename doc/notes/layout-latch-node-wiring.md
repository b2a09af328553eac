# Layout: wiring on the latch and Y nodes

The first placement, extracted before the routing was tidied, carried 85 to 88 fF of wiring on each latch node (L1, L2), 36 to 40 fF on Y1 and Y2, 26 to 30 fF on O and 38 to 41 fF on H, against the schematic's estimates of 3 fF on L and 4 fF on Y, O and H. Its hold nodes also coupled 2.3 fF to PHOS on one side and 2.4 fF to PHOSB on the other, and 28 fF to the bias string, which kicked the held correction by about 24 mV at every end of the offset phase at ff_hot. The loop then missed its settling at every corner (settle_margin_ns -45 at ss_cold and -47 at ff_hot).

We moved the hold-switch, zero-resistor and capacitor rows together, took the bias switch next to the bias string, gave the matched nets the tracks next to the devices with an empty track after each, alternated the pair at the first track, kept other trunks off the slots beside a matched trunk, drew the right half mirrored and put the keepers beside the drain switches. The clock coupling on K1 and K2 is now below 0.3 fF, and the figures of the frozen core are in the core layout document (L about 45 fF, Y about 22 fF a side).

The rest is the core's own structure: each latch node has 49 terminals (40 load fingers of nf=1 among them), each with its own stub, via and share of two or three tracks, so the wiring cannot come near the schematic's estimate. On the netlist before the frozen one, at ss_cold, the extracted core with every parasitic except those on L and Y settled with 2.27 ns to spare (2.37 ns with no parasitics at all), while a quarter of the extracted L and Y capacitance, all of it to ground, already gave -13.1 ns. The loop therefore has far less than the 20 fF a side that was budgeted for it, and the fix belongs to the core's sizing.

Shown by `signoff sim signoff/sugar_lift.toml osloop --corner CORNER -j 1` with the core's layout given, and by the same runs repeated in ngspice with the extracted capacitors of L1, L2, Y1 and Y2 removed, scaled or moved to ground (run folders kept outside the project).
