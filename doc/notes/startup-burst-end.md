# Start-up: the burst ends below the trip point

In the start-up records at 50 uA, the burst (a transfer on both clock edges) stops well before VOUT reaches its regulated level. From there on the pump makes at most one transfer a period, and the climb into the 2% band takes another 0.33 to 0.68 us.

| Corner | First transfer after EN | Burst ends | VOUT there | Final mean | Start-up |
|---|---|---|---|---|---|
| tt | 0.486 us | 2.561 us | 2.687 V | 2.7925 V | 3.09 us |
| ss_cold | 0.486 us | 3.561 us | 2.642 V | 2.7714 V | 4.24 us |
| ff_hot | 0.486 us | 2.011 us | 2.710 V | 2.7996 V | 2.34 us |

The burst ends at the first decision that reads VOUT high, so some decision read high while VOUT sat about 100 mV below the trip point. We have not found which. A likely candidate is the transfer on the CLK rise, which starts with the comparator's tracking phase, so the latch may see TAP while it is still being lifted by a transfer (the same overlap as in the note Re-enable: the burst's rising-edge toggles outrun the decisions). The start-up row holds at every corner, but at ss_cold it leaves 0.76 us, and a burst that ran to the trip point could shorten the start-up there.

The times are the PHA edges of the records of `make curves` on commit 1d94180 (`signoff sim signoff/sugar_lift.toml startup --corner tt,ss_cold,ff_hot -j 2 --out build/curves/startup`), read with window::toggles in a scratch Tcl script, with the burst taken to end at the first gap between toggles over 40 ns (burst toggles are 25 ns apart). The final mean and the start-up time are the bench's own figures.
