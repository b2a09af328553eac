# A junction diode with both ends on VDD drew supply current

The first cell modelled the p-well to deep n-well junction with the kit's pw2dn diode, and with the deep n-well tied to VDD both of its terminals were on VDD. ngspice then reported 186 uA at the operating point and about 58 uA of steady supply current in the transient, which showed up as 2.9 pC a toggle of false overhead. The deep n-well stays at VDD, the p-well's own level, so that junction has no bias and is left out; only the deep n-well to substrate diode remains.

Shown by an operating point of the doubler with its nodes set by .nodeset, with and without that diode (scratch ngspice run at tt).
