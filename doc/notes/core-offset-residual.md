# Core: offset after cancellation

With the rebuilt offset loop, the diode keepers, the 10.6 ns tracking interval at ss_cold and the offset bench's step held to 0.1 ns, the offset after cancellation is 1.67 mV sigma over the 30 fixed seeds at tt (mean -0.45 mV, from -2.92 to 3.23 mV), against 1.5 mV. The first cut's 2.3 mV was taken at a 1 ns step, at which the decisions near the trip point followed the time step (core-latch-timestep.md), so the two figures are not comparable. The terms are in core-offset-budget.md. The latch's own sizes (the cross-coupled PMOS and the latch NMOS pair) are still those of the first cut. This row is open.

Shown by `signoff sim signoff/sugar_lift.toml offset --corner tt -j 3 --samples 30`.

## On the drawn core

On the drawn core, with the eleven-cell tracking chain back in the phase generator (about 4.5 ns of tracking at tt), the same 30 seeds give no sigma at all. 23 samples trip between -2.93 and +6.97 mV (mean about +3.4 mV), and the other 7 lie beyond the search's range of plus and minus 7.9 mV, so their runs end with "the decisions never change" and the row reads as not measured. The nominal drawn core trips at +2.92 mV, where the schematic trips at -0.14 mV. Two things add up here. The tracking interval is back to 4.5 ns, so the latch fires at about half the front end's gain and its own mismatch (the cross-coupled PMOS and the latch pair, about 0.75 mV each at the longer tracking) is divided by a smaller gain. And the drawn latch nodes still see unequal clocked neighbours inside the rows (DS1 and DS2 differ by about 1 fF on L, LT by 0.3 fF, see layout-latch-clock-routing.md), which acts as a fixed latch offset outside the loop.

| Attempt | Core | offset_sigma at tt, 30 seeds |
|---|---|---|
| 1 | first cut, schematic, 4.5 ns tracking | 2.3 mV (at a 1 ns step) |
| 2 | rebuilt loop, schematic, 10.6 ns tracking at ss_cold (poly line) | 1.67 mV |
| 3 | rebuilt loop, drawn, 4.5 ns tracking (cell chain) | 2.98 mV (mean +2.96 mV, -3.40 to +8.17 mV) with the wider search; before it, 7 of 30 lay beyond 7.9 mV |
| 4 | as 3, with the tracking ramp (8.2 ns at tt, 9.8 ns at ss_cold) and the hold capacitors cleared while ENA is low | 2.00 mV (mean +2.65 mV, -0.73 to +7.23 mV) |

The longer tracking of attempt 4 took the sigma from 2.98 to 2.00 mV, but it does not reach 1.5 mV on the drawn core, where the schematic with the same tracking read 1.67 mV. What is left points at the latch's own sizes (more area in the latch pair and the cross-coupled PMOS, which the settling margin at the crossings, 0.8 ns, does not leave room for without cutting the latch-node capacitance elsewhere) and at mirror-image neighbours for L1 and L2 inside the rows. Note that a seed does not draw the same mismatch for a device once devices are added ahead of it in the netlist, so single samples of attempts 3 and 4 cannot be compared, only their spreads. The row stays open with these four attempts.

Shown by `signoff sim signoff/sugar_lift.toml offset --corner tt -j 6` (attempt 3 before the wider search), `signoff sim signoff/sugar_lift.toml offset --corner tt -j 2` (attempt 3 with it) and `signoff sim signoff/sugar_lift.toml offset --corner tt -j 4` (attempt 4), and `signoff sim signoff/sugar_lift.toml offset --corner tt --samples 0` on the drawn core, and `--schematic` for the schematic's nominal trip point.
