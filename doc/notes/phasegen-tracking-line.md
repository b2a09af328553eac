# Phase generator: the poly-line tracking delay broke the whole macro

The tracking delay was lengthened from about 4.5 ns to 8 to 11 ns by replacing the last seven delay cells of the chain with one res_high_po line (0.35 um by 630 um) into one dlygate4sd3_1 (see the note Core: tracking delay from a poly line). The core's own benches passed with it, but the whole macro stopped regulating. At tt and 50 uA the comparator kept reading the output low with TAP 10 to 50 mV above VREF, the start-up burst ran on, and VOUT climbed to 2.91 V (pump_duty_pct 100).

The record of one such decision shows why. The front end tracks in the right direction (L1 - L2 of -30 mV when PHL rises), but the latch then wanders for the whole latch phase, its nodes crossing twice, and it has not resolved when CLK falls, so the set-reset latch keeps its last state. PHL itself sits at 1.74 to 1.84 V instead of a clean rail. The line's far end never settles within a half period (0.16 to 1.46 V at ss_cold in the review's runs), so the delay cell's input spends most of each phase near its threshold and its output edge is slow and soft.

Swapping cores and phase generators separated the two changes. The first cut's core with the poly-line phase generator failed in the same way, while the rebuilt core with the eleven-cell chain regulated at every corner on the drawn core. We put the chain back. The tracking interval is therefore still about 4.5 ns, and a tracking delay of about 10 ns that costs no more current remains open. A line into a Schmitt-trigger input, or a current-starved stage on VBN, should be tried next, each with a whole-macro run before it is kept.

Shown by `signoff sim signoff/sugar_lift.toml regulate --corner tt --at iload=50u --schematic` on the rebuilt core with each phase generator, and on the first cut's core with the poly-line phase generator, in scratch copies of the project; the decision record was written by a scratch copy of the regulate deck that also saved TAP, G1, G2, L1, L2, PHL and PHOS.
