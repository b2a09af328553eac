# Core: latch-node load fingers

The drawn core missed its offset-loop settling at ss_cold by about 19 ns, although the schematic settled with 10.6 ns to spare. Each latch node carried 47 fF of extracted wiring, because its 20 PMOS load fingers (eight cross-coupled and twelve diode fingers of 0.5 um by 0.5 um a side) each had their own stubs, vias and share of the tracks. The latch node is the second pole of the loop, so the wiring slowed the loop past its phase.

We merged the load fingers into two cross-coupled fingers of 2 um and four diode fingers of 1.5 um a side, with the same total W and L and the same 8:12 ratio. The rows keep the A B order mirrored about the axis, with dummies at both ends. The extracted wiring on L1 and L2 fell from 47.5 fF to 29.4 and 28.0 fF. Y, O and H did not change. The tracking gain fell from about 4.6 to 4.1 at tt, which we put down to the narrow-width shift of the 0.5 um fingers.

| settle_margin_ns, extracted core | tt | ss_cold | ff_hot |
|---|---|---|---|
| merged load fingers | 1.27 | 5.51 | 3.74 |

Shown by `signoff sim signoff/sugar_lift.toml osloop --corner CORNER -j 1` after `make layout`, and the wiring by summing the capacitors on each net in build/extracted/core.spice after `signoff extract signoff/core.toml core`.
