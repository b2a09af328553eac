# Phase generator: a power-up state that never pumps

A reading of the RTL found a state that holds itself with EN high: ENA high, the flag set and ena_fall low. ena_fall is clocked through the falling-edge sequence gate, whose enable was NOT flag, so it never updated. With ena_fall low the wait counter stays in reset, so neither pump gate opens, and only EN low gets the part out. A part can reach that state when EN is already high while VDD comes up, because nothing but EN resets the registers. In a scratch Icarus bench that started the RTL and the model in that state, DEC asked for a toggle in every one of 2000 periods, PHA never moved and VOUT stayed at 0 V.

The gate's enable is now NOT (flag AND ena_fall), so the gate stays open until ena_fall is set, and from that state the part runs the eight-period wait and then pumps once for each low decision (without a burst, since the flag is already set). In normal operation ena_fall is set at the first CLK fall after ENA and the gate closes with the flag as before. The enable changes only at that gate's own clock edge or asynchronously while EN is low, so it adds no runt edge.

The sequence bench (benches/logic_sequence.sv) now forces that state in the middle of a run and requires the pump to restart, and reported 29 failures on the old enable, in an Icarus run with the sources and arguments of benches/logic.tcl on a scratch copy of the RTL. The datasheet asks for EN low for two clock periods after VDD and CLK are valid, which puts every register in its reset state.
