# Core: tracking delay from a poly line

The first cut tracked for about 4.5 ns through eleven dlygate4sd3_1 cells and fired the latch at about 60% of the front end's gain. A longer chain would have drawn about 0.7 uA more for every cell at 20 MHz. The phase generator now keeps the four cells that set the non-overlap gap (clk_gap) and follows them with one res_high_po line (0.35 um by 630 um) into one more dlygate4sd3_1. The line's own distributed capacitance sets the delay, so no MIM capacitor is needed, and the cell's weak first stage (0.42 um devices, HVT PMOS) limits the crossing current on the slow edge. The same arrangement (200 um of line into one cell) now makes the comparator's delayed latch phase (PHLD) in place of its four-cell chain.

Note that a poly-line delay spreads more with the corner than a cell chain does. At 320 um the comparator's PHLD held the input drains isolated for about 5 ns into the offset phase at ss_cold, which cost the loop most of its settling margin there, so the line was cut to 200 um.

The line's length was set against the tracking interval at ss_cold. CLK high is 25 ns and must hold the tracking interval, the latch and the set-reset latch, with DEC settled more than 10 ns before CLK falls.

The phase generator's line was later taken out again, because it broke the whole macro's decisions (see the note Phase generator: the poly-line tracking delay broke the whole macro). The comparator's 200 um line for PHLD stays.
