# Phase generator: a ramp into an inverter spread 1.8 times over the corners

The first cut of the tracking ramp discharged a MIM capacitor (3 um by 3 um) with a mirrored bias current into an inv_1. It gave the delay, but from CLK to PHL it read 12.3 ns at tt, 17.3 ns at ss_cold and 9.4 ns at ff_hot, so 10 ns at ss_cold would have left about 5.5 ns at ff_hot. Every term moved the same way. The inverter trips near VDD/2, while the current is set by VDD - VGS over the resistor, so a low supply and a high threshold both lengthen the ramp. The resistor and the MIM capacitor are both high at ss_cold and low at ff_hot.

We changed two things. The ramp now drives a nor4_1 with its inputs tied, whose four stacked PMOS put its threshold near the NMOS threshold. The ramp then swings about VDD - VT on a current that is also set by VDD - VT, and most of the supply and process spread cancels. The MIM capacitor became the gate of a small NMOS (1 um by 0.5 um), which has no capacitor corner. With the MIM capacitor and sizes of the first cut, a nor2_1, a nor3_1 and a nor4_1 read 1.67, 1.61 and 1.57 times from ff_hot to ss_cold, so most of the gain came from the gate capacitor together with the NOR. The stage as built (resized, with two inv_1 after the NOR) reads 8.8 ns at tt, 9.8 ns at ss_cold and 9.1 ns at ff_hot in the same deck.

Shown by a scratch deck that holds only the clock buffer, the four gap cells, the ramp stage and the PHL gate with its 35 fF load, run with plain ngspice at each corner under the sign-off tool's start-up file (see the note Plain ngspice stops at ss_cold on the delay cells).
