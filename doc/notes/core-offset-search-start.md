# Offset bench: the search started before the loop had settled

In CI on 1462547, the first run with the phase generator generated from the flow, seed 6 of the offset bench gave no figure: "the readings do not bracket one trip point (-0.65 mV low, -1.86 mV high)". Its readings (read from the seed's offset.txt with a scratch Tcl script) show the cause. The first decision that the search used came from the period starting at 250 ns, about 125 ns after ENA, while the offset loop's common mode takes 140 to 250 ns to settle from its clear at the corners. That decision read the output low at -0.65 mV, the search stepped 8 mV up, and every later decision read high while the steps, shrinking by 0.55 a period, could no longer reach back below -1.9 mV. With the hand-placed phase generator the same seed had given a figure, so the early decision was a matter of picoseconds in the loop's settling.

The search now starts with the decision of the period that begins 275 ns after ENA (its first step at 427 ns instead of 277 ns), the run is 150 ns longer (772 ns), and the measure takes no decision from the first 250 ns after ENA. The measure's tests hold a record whose decisions are wrong for 250 ns after ENA, in both directions, and both fail on the old measure.
