# Core: offset after cancellation

With the rebuilt offset loop, the diode keepers, the 10.6 ns tracking interval at ss_cold and the offset bench's step held to 0.1 ns, the offset after cancellation is 1.67 mV sigma over the 30 fixed seeds at tt (mean -0.45 mV, from -2.92 to 3.23 mV), against 1.5 mV. The first cut's 2.3 mV was taken at a 1 ns step, at which the decisions near the trip point followed the time step (core-latch-timestep.md), so the two figures are not comparable. The terms are in core-offset-budget.md. The latch's own sizes (the cross-coupled PMOS and the latch NMOS pair) are still those of the first cut. This row is open.

Shown by `signoff sim signoff/sugar_lift.toml offset --corner tt -j 3 --samples 30`.
