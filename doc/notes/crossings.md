# Crossings of the specification's ranges

The sign-off corners pair slow transistors with cold, low supply and high passives, and fast transistors with hot, high supply and low passives. The crossings below pull those pairs apart, and each block's shortest bench is run once at each of them, outside CI. The four corners are in benches/crossings.toml, which includes the sign-off configuration, so every bench and row is the same as in the sign-off. `make crossings` reruns all of them.

| Crossing | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low | ss | 1.62 V | -40 C | low |
| ff_hot_low_supply | ff | 1.62 V | 85 C | high |
| ff_cold_high | ff | 1.98 V | -40 C | high |
| ss_hot_low | ss | 1.62 V | 85 C | low |

## Doubler and divider

Run on the bench branch's own cells with `signoff sim benches/crossings.toml pump divider --corner ss_cold_low,ff_hot_low_supply,ff_cold_high,ss_hot_low` (79 CPU seconds for all eight runs).

| Figure | Limit | ss_cold_low | ff_hot_low_supply | ff_cold_high | ss_hot_low |
|---|---|---|---|---|---|
| recharge_mv | at most 30 | 0.0021 | 0.0069 | 0.0164 | 0.0053 |
| well_forward_mv | at most 400 | 299 | 228 | 278 | 292 |
| well_forward_regulated_mv | | 134 | 189 | 229 | 148 |
| charge_pc | | 4.31 | 5.40 | 15.11 | 4.25 |
| gate_stress_v (thick oxide) | | 2.55 | 2.65 | 3.21 | 2.53 |
| thin_stress_v (1.8 V devices) | | 1.659 | 1.641 | 2.013 | 1.645 |
| lower_6_mv (divider) | 30 to 42 | 36.42 | 35.71 | 36.06 | 36.02 |
| lower_10_mv (divider) | 30 to 42 | 36.34 | 35.63 | 35.98 | 36.00 |
| step_mv (divider) | | 18.19 | 17.84 | 18.01 | 18.01 |
| divider_ua | | 2.49 | 1.64 | 1.75 | 2.35 |

Every row holds. The pump's full-rate capacity is charge_pc times 20 MHz, so the slowest crossing (ss_hot_low, 4.25 pC) gives 85 uA, and 52 uA needs 61% of the periods. The 1.8 V plate drivers ring to 2.013 V at ff_cold_high, a little further than the 2.007 V seen at ff_hot. That stress has no row yet and stays on the open list.

## Phase generator and core

Run on the newest commit of the core's branch at the time (7936b0c, with its poly-line tracking delay and the rebuilt offset loop), by copying its cells/comparator.spice, cells/offset_loop.spice, cells/core.spice, cells/phasegen.spice and benches/phases.sp into a scratch copy of the bench branch, and running `signoff sim benches/crossings.toml phases osloop kickback --corner ss_cold_low,ff_hot_low_supply,ff_cold_high,ss_hot_low` there (949 CPU seconds for all twelve runs).

| Figure | Limit | ss_cold_low | ff_hot_low_supply | ff_cold_high | ss_hot_low |
|---|---|---|---|---|---|
| sequence_errors (phases) | exactly 0 | 0 | 0 | 0 | 0 |
| offset_phase_ns (phases) | | 22.70 | 22.86 | 23.64 | 22.74 |
| tracking_ns (phases) | | 7.13 | 10.38 | 8.24 | 6.94 |
| gap_ns (phases) | | 2.29 | 2.16 | 1.38 | 2.29 |
| wait_periods (phases) | | 8 | 8 | 8 | 8 |
| tracking_gain (osloop) | 3 to 6 | 5.20 | 3.49 | 4.37 | 4.79 |
| settle_margin_ns (osloop) | at least 0 | -20.7 | -61.1 | -43.7 | -20.7 |
| held_step_mv (osloop) | | 32.4 | 29.1 | 28.7 | 30.4 |
| core_idd_ua (osloop) | | 24.5 | 22.9 | 29.4 | 25.9 |
| kickback_mv | at most 5 | 0.88 | 0.31 | 0.50 | 0.61 |

The phase generator keeps its sequence, and the kickback and the tracking gain hold at every crossing. The offset loop misses its settling row at all four crossings on this commit, by 21 to 61 ns, so the held correction is still moving when the offset phase ends. The miss is not special to the crossings, because the same commit gives -21.8 ns at tt and -111.6 ns at ss_cold (and +2.5 ns at ff_hot) with `signoff sim signoff/sugar_lift.toml osloop --corner tt,ss_cold,ff_hot` in the same scratch copy. The tracking delay of the poly line also spreads from 6.9 ns (ss_hot_low) to 10.4 ns (ff_hot_low_supply), since the line's resistance has its own corner apart from the cells'.

## Every block on the design as it stands

Run on the drawn core with the tracking ramp in the phase generator and the hold capacitors cleared while ENA is low, with `signoff sim benches/crossings.toml pump divider phases osloop kickback cmloop --corner ss_cold_low,ff_hot_low_supply,ff_cold_high,ss_hot_low` (what `make crossings` runs). The pump and the divider gave the figures of the first table again, to the last digit shown.

| Figure | Limit | ss_cold_low | ff_hot_low_supply | ff_cold_high | ss_hot_low |
|---|---|---|---|---|---|
| sequence_errors (phases) | exactly 0 | 0 | 0 | 0 | 0 |
| wait_periods (phases) | | 8 | 8 | 8 | 8 |
| offset_phase_ns (phases) | | 22.76 | 22.92 | 23.68 | 22.81 |
| tracking_ns (phases) | | 7.70 | 11.85 | 7.95 | 7.93 |
| gap_ns (phases) | | 2.22 | 2.09 | 1.33 | 2.21 |
| ramp_rail_mv (phases) | | 0.04 | 0.10 | 0.11 | 0.07 |
| tracking_gain (osloop) | 3 to 6 | 4.35 | 3.13 | 3.83 | 4.22 |
| settle_margin_ns (osloop) | at least 0 | 0.82 | 0.76 | 2.05 | 2.32 |
| core_idd_ua (osloop) | | 34.6 | 30.4 | 40.4 | 36.2 |
| kickback_mv | at most 5 | 0.37 | 0.39 | 0.36 | 0.49 |
| enable_settle_ns (cmloop) | at most 400 | 582 | 293 | 188 | 189 |

The common-mode row misses at ss_cold_low, and every other row holds. The held common mode itself settles there. Sampled at the end of each offset phase it reads 0.9109, 0.9129 and 0.9133 V at 300, 350 and 400 ns and then stays at 0.9133 V. Inside every offset phase, though, it swings from 0.908 to 0.9235 V, and the top of that swing lies 10.2 mV above the level that the bench takes at 726 ns, so every period counts as outside the 10 mV band and the figure becomes the last period of the record. The swing is the charge that the aux tail node takes from the outputs when the input drains return to their tracking level at the start of each offset phase (core-enable-common-mode.md). The miss stays on the open list. These waveforms are from a scratch copy of the cmloop run deck at ss_cold_low that also writes the hold capacitors, the aux outputs and the common-mode midpoint.

The settling margin is thin at the crossings (0.8 to 2.3 ns, against about 10 ns at the sign-off corners), and it belongs to the core, not to the ramp. The eleven-cell chain on the same drawn core gave 1.10 ns at ss_cold_low and 0.86 ns at ff_hot_low_supply (`signoff sim benches/crossings.toml osloop --corner ss_cold_low,ff_hot_low_supply` on a scratch copy of the project before the ramp).
