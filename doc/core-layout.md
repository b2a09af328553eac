# Core layout

The core (comparator, offset-cancellation loop and bias) is one Magic cell, drawn by layout/core.tcl from the kit's device generators and written to build/core.gds by `make layout`. Every schematic instance is its own generated device (one call, nf=1, no m), so the extraction keeps one mismatch draw for each. The script reads cells/core.spice and the two files it includes, and takes each device's model, w and l (a resistor's l, a capacitor's w and l) from there by instance name. Only the order of the devices is hand-written, in layout/placement.tcl, so a change of size needs no edit of the layout. A device of the schematic that is not placed, or placed twice, stops the script, and so does any other error, which leaves no GDS behind.

`make plots` draws doc/core.png from the GDS (layout/plot.py, KLayout).

## Rows

The devices sit in horizontal rows, centred on one vertical axis. The right half of every transistor row is the mirror image of the left (its devices are drawn flipped), and the two MIM capacitors face each other. Each row carries its own substrate or well taps (T in the placement), and every PMOS row sits in its own n-well. Dummies (D) copy their neighbour's size and have every terminal on their rail, so LVS drops them. Poly lines longer than 40 um are folded into an even number of segments, so both ends come out at the bottom of the row.

| Row, from the bottom | Contents | Arrangement |
|---|---|---|
| kit cells | delay cell, nor2, nand2, nand3, and2, inverters | one row at the bottom edge, a tap cell between every two cells |
| delay line | the 320 um poly line into the delay cell | 8 segments |
| logic NMOS, logic PMOS | set and reset pull-downs, latch tail, equalizer, precharge, diode switches | set side left, reset side right |
| latch NMOS | latch pair | A B B A, dummies at both ends |
| cross-coupled PMOS, diode PMOS | latch-node loads, two cross-coupled fingers of 2 um and four diode fingers of 1.5 um a side | A B on the left, mirrored on the right, dummies |
| drain switches | drain switches, keepers (four 2.5/0.5 fingers a side) and the keepers' switches | A B B A with a tap between, keepers and their switches outside |
| tails and bias | input, aux and correction tails, bias diode, common-mode sink | one interdigitated row, unit devices of 1/1 with the two 2/1 aux tails among them |
| correction pair, aux pair | | A B B A each, dummies |
| input pair | two rows | cross-quad (A B over B A), dummies, one p+ guard ring round both rows |
| input switches | one PMOS row, switches and half-size dummies | positive gate left, negative gate right |
| hold switches | NMOS row with the clear switches, then PMOS row | |
| aux loads | PMOS current sources and the switch in their common source | A B B A |
| common-mode and zero resistors | 300 um lines (8 segments) and 10 um lines | |
| hold capacitors | two cap_mim_m3_1, bottom plates on VSS | side by side, mirrored |
| bias switch, bias string | PMOS, then eight 120 um lines (4 segments each) | |

TAP and VREF enter at the input switches, on the side away from the kit cells. The input pair, the correction pair and the hold nodes lie between the tails row and the hold capacitors, away from the logic.

## Wiring

Each row has a channel above it. A transistor's source and drain leave upward on metal1 to a horizontal metal2 track of their net in the channel above, and its gate leaves downward to a track in the channel below (kit-cell pins leave on metal2 to metal3 tracks). A net that leaves both rows of a channel takes one track in the middle of it, unless a stub to that track would cross a stub of another such net. A net with tracks in more than one channel gets a vertical metal4 trunk, placed on a 0.8 um grid near the middle of its own terminals, and the second net of a pair takes the slot mirrored about the axis. No trunk crosses the MIM row.

The matched nets (G1/G2, Y1/Y2, L1/L2, O1/O2, H1/H2, K1/K2) take the tracks nearest the devices, with an empty track after each, and the two nets of a pair take turns at the first track from one channel to the next. The supplies come next, and the clocks and logic nets farthest from the devices. Where a clocked net would still sit next to a matched net, a VSS shield track takes the empty track between them. The shield runs across both rows of its channel and joins the VSS trunk. Other nets keep their trunks 12 slots (9.6 um) from a matched trunk wherever their spans overlap, so both trunks of a pair see the same neighbours. That puts the clocked trunks outside the latch rows, whose outer fingers all belong to L1.

The clocked nets are the phases and their complements, ENA, DEC, ISO, ISOB, EQ, EQB, WE, the delay nodes, the set and reset nodes with their write stacks, the latch tail, the drain-switch sources and the keeper sources, since every one of them moves near the latch instant.

Every port is labelled on metal in the top cell, and so is every inner net that a bench probes. The inner labels are spelled the way the flattened extraction names the net (xcomp_L1, xloop_K1), because Magic drops a label with a slash.

## Results

The sign-off of the core alone is `signoff run signoff/core.toml -j 1`. It ends SIGNOFF PASS: no error in the kit's KLayout deck or in Magic's full rules, LVS matching 154 devices and 10 ports, the planted hold-plate fault caught by LVS, and the noise row on the extracted core. The core's bounding box is 13 937 um².

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Input-referred noise (.noise estimate), extracted core | at most 0.8 mV | 0.280 | 0.237 | 0.326 |

The wiring capacitance of the matched nets below is the sum of the extracted capacitors on each net (to every other net), read from build/extracted/core.spice after `signoff extract signoff/sugar_lift.toml core`. The schematic's estimates were 4 fF on Y, 3 fF on L, 4 fF on O and H and 3 fF on G.

| Net | Side 1 (fF) | Side 2 (fF) |
|---|---|---|
| L | 27.6 | 27.2 |
| Y | 22.1 | 20.8 |
| O | 22.1 | 22.2 |
| H | 22.1 | 21.8 |
| K | 29.0 | 29.3 |
| G | 9.0 | 7.9 |

O and H lost about 4 and 3 fF when the NMOS row of the input switches went (see the note Core: the charge that the clocked core drew from TAP), and G lost 5 fF.

| Figure (osloop bench), extracted core | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| settle_margin_ns | at least 0 | 1.69 | 6.85 | 3.34 |
| tracking_gain | 3 to 6 | 3.98 | 3.84 | 3.58 |
| core_idd_ua | | 38.58 | 29.83 | 49.44 |

These come from the sign-off run in CI on 070969b. With the layout before that change the margins were 11.16, 10.77 and 8.24 ns. The first offset phase after the bench's correction step now ends about 0.15 mV (tt) from its final value, inside the 1% band but close to it, because the loop overshoots slightly and creeps back. The margin with 20 fF more on each loop node was measured only on the earlier layout (1.38, 0.51 and 3.65 ns, core-supply-current.md) and not on this one.

The difference between the coupling of the two nets of a pair to the clocked nets, summed over those nets, is below, for the layout before the channel shields, and for the present one from build/extracted/core.spice of 070969b. The keeper nodes KS1 and KS2 are no longer counted as clocked, since each now holds a diode level and reaches only its own drain node. The note on clocked routing past the latch nodes lists the older layout net by net.

| Pair | Before the shields (fF) | Present (fF) |
|---|---|---|
| L1/L2 | 10.07 | 2.33 |
| Y1/Y2 | 0.81 | 0.10 |
| H1/H2 | 0.05 | 0.02 |
| K1/K2 | 0.02 | 0.02 |
| O1/O2 | 0.04 | 0.05 |
| G1/G2 | 0.05 | 0.05 |

Most of what is left on L comes from inside the rows. L2 couples 1.58 fF to DS2 and L1 1.28 fF to DS1, with cross terms of 0.92 fF and 0.49 fF, and L2 couples 0.34 fF more than L1 to the latch tail. The diode-load order and the single latch-tail and equalizer devices set these, so the channel shields do not reach them.
