# Core: latch-node load fingers

The drawn core missed its offset-loop settling at ss_cold by about 19 ns, although the schematic settled with 10.6 ns to spare. Each latch node carried 47 fF of extracted wiring, because its 20 PMOS load fingers (eight cross-coupled and twelve diode fingers of 0.5 um by 0.5 um a side) each had their own stubs, vias and share of the tracks. The latch node is the second pole of the loop, so the wiring slowed the loop past its phase.

We merged the load fingers into two cross-coupled fingers of 2 um and four diode fingers of 1.5 um a side, with the same total W and L and the same 8:12 ratio. The rows keep the A B order mirrored about the axis, with dummies at both ends. The extracted wiring on L1 and L2 fell from 47.5 fF to 29.4 and 28.0 fF. Y, O and H did not change. The tracking gain fell from 4.54, 4.79 and 3.93 to 4.10, 4.00 and 3.66 at tt, ss_cold and ff_hot, which we put down to the narrow-width shift of the 0.5 um fingers.

| settle_margin_ns, extracted core | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.5 um load fingers, zero resistors of 8 um | 0.42 | -19.1 | 2.75 |
| merged load fingers, zero resistors of 8 um | 1.27 | 5.51 | 3.74 |
| zero resistors of 9 um | 1.55 | 4.32 | 3.93 |
| zero resistors of 10 um | 8.15 | 3.02 | 4.82 |

The margin at tt was then the smallest, because the held correction overshot by 7% in the first phase and came back into the 1% band only near its end. A longer zero resistor moves the zero down and trades margin at ss_cold for margin at tt and ff_hot, so we took 10 um (about 11 kOhm), which leaves at least 3 ns at every corner. The 9 um row comes from the osloop run folders with the resistors lengthened in the extracted netlist and rerun in ngspice outside the project.

Shown by `signoff sim signoff/sugar_lift.toml osloop --corner CORNER -j 1` after `make layout`, and the wiring by summing the capacitors on each net in build/extracted/core.spice after `signoff extract signoff/core.toml core`.
