# Layout: first DRC run of the core

The first complete layout passed LVS and failed both decks on four kinds of error, all in the wiring that the script draws:

- Two via pads of one net on one track less than 0.14 um apart leave a notch. This happens on the dummies and on the half-size dummy switches, whose source and drain are one net. Close pads are now joined on metal1 and metal2, and the tracks are drawn as wide as the pads where they are on metal3.
- The metal3 of a via stack (0.4 um square) and the metal4 of a trunk with a single track are under the 0.24 um2 minimum area. Stacks get a 0.5 um square of metal3, trunks are at least 0.6 um long and short metal3 tracks at least 0.8 um.
- The only label of the Y output of nand3_1 and of nor2_1 sits next to a rail, so a via there came within 0.11 um of the rail. Pin vias are now kept between 0.54 um and 2.18 um of the cell's bottom edge, and the nand3_1 output takes its via on its own vertical bar with the stub between the C and B pins.
- A stub from a pin that has another pin straight above it must leave sideways. It jogs into the tap cell that sits between every two kit cells.

Shown by `signoff run signoff/core.toml --only drc`.
