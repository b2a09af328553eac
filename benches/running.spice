* pump nodes where a running pump leaves them, side B transferring
* The including deck sets vstart, the output at time zero.

* While EN is low both phases are low, which the decode treats as PHB high, so the operating
* point already puts PLATEB and its drivers high and PLATEA low. Only the nodes that no DC
* path sets are given here. Left to the operating point, FLYA sat 0.45 V above VDD with its
* charging switch off, so the first rising plate carried that extra charge into VOUT.
.ic v(vout)={vstart}
+ v(xdut.xdoubler.flya)={vdd} v(xdut.xdoubler.flyb)={vstart}
+ v(xdut.xdoubler.well)={vstart} v(xdut.xdoubler.sela)={vstart} v(xdut.xdoubler.selb)={vstart}
+ v(xdut.xdoubler.gatea)={vstart} v(xdut.xdoubler.gateb)={vstart - 0.875*vdd}
+ v(xdut.xdoubler.kicka)={vdd} v(xdut.xdoubler.kickb)={1.86*vdd}
