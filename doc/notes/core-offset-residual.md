# Core: offset after cancellation

With the rebuilt offset loop, the diode keepers, the 10.6 ns tracking interval at ss_cold and the offset bench's step held to 0.1 ns, the offset after cancellation is 1.67 mV sigma over the 30 fixed seeds at tt (mean -0.45 mV, from -2.92 to 3.23 mV), against 1.5 mV. The first cut's 2.3 mV was taken at a 1 ns step, at which the decisions near the trip point followed the time step (core-latch-timestep.md), so the two figures are not comparable. The terms are in core-offset-budget.md. The latch's own sizes (the cross-coupled PMOS and the latch NMOS pair) are still those of the first cut. This row is open.

Shown by `signoff sim signoff/sugar_lift.toml offset --corner tt -j 3 --samples 30`.

## On the drawn core

On the drawn core, with the eleven-cell tracking chain back in the phase generator (about 4.5 ns of tracking at tt), the same 30 seeds give no sigma at all. 23 samples trip between -2.93 and +6.97 mV (mean about +3.4 mV), and the other 7 lie beyond the search's range of plus and minus 7.9 mV, so their runs end with "the decisions never change" and the row reads as not measured. The nominal drawn core trips at +2.92 mV, where the schematic trips at -0.14 mV. Two things add up here. The tracking interval is back to 4.5 ns, so the latch fires at about half the front end's gain and its own mismatch (the cross-coupled PMOS and the latch pair, about 0.75 mV each at the longer tracking) is divided by a smaller gain. And the drawn latch nodes still see unequal clocked neighbours inside the rows (DS1 and DS2 differ by about 1 fF on L, LT by 0.3 fF, see layout-latch-clock-routing.md), which acts as a fixed latch offset outside the loop.

| Attempt | Core | offset_sigma at tt, 30 seeds |
|---|---|---|
| 1 | first cut, schematic, 4.5 ns tracking | 2.3 mV (at a 1 ns step) |
| 2 | rebuilt loop, schematic, 10.6 ns tracking at ss_cold (poly line) | 1.67 mV |
| 3 | rebuilt loop, drawn, 4.5 ns tracking (cell chain) | not measured: 7 of 30 beyond 7.9 mV, the rest -2.93 to +6.97 mV |

The fixes that the measured budget points to are a tracking delay of about 10 ns that does not upset the latch phase (the note Phase generator: the poly-line tracking delay broke the whole macro), more area in the latch pair and the cross-coupled PMOS, and mirror-image neighbours for L1 and L2 inside the rows. A wider search range in the offset bench would turn the missing samples into figures.

Shown by `signoff sim signoff/sugar_lift.toml offset --corner tt -j 6` and `signoff sim signoff/sugar_lift.toml offset --corner tt --samples 0` on the drawn core, and `--schematic` for the schematic's nominal trip point.
