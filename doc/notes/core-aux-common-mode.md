# Core: aux amplifier and its common-mode feedback

The aux pair now has PMOS current-source loads (LVT, 4 um by 2 um, two fingers a side), and their gates sit on the midpoint CM of two res_high_po resistors across the outputs O1 and O2. For a differential signal the midpoint is quiet, so each resistor loads its own output and the aux gain is about gm (R || ro). A small NMOS sink on the midpoint draws about 2.4 uA at tt through R/2 and holds CM about 0.2 V below the outputs, which lifts the outputs by the same amount. The shift is a ratio of poly resistors times VDD less a gate voltage, so it grows from ss_cold to ff_hot, and it is kept below the loads' threshold at ff_hot so that they stay in saturation.

| Node at the operating point | tt | ss_cold | ff_hot |
|---|---|---|---|
| O1, O2 (V) | 1.31 | 0.97 | 1.64 |
| CM (V) | 1.11 | 0.78 | 1.43 |
| CT, correction tail (V) | 0.68 | 0.33 | 1.01 |

The first cut dropped the feedback because the hold capacitors' common mode settled slowly through the resistors and the outputs sat about 0.8 V low at ss_cold. Two changes remove both problems. The hold switches' PMOS halves are LVT (L = 0.35 um, threshold 0.54 V at ss_cold), which gives them 0.43 V of overdrive at 0.97 V, and the correction pair is LVT, which keeps its tail in saturation there. While ENA is low the hold capacitors are cleared to VSS and a PMOS on CM turns the loads off, so the cleared capacitors draw no current. After ENA the loads, whose gates start near VSS, pull the common mode up much harder than the aux tail could pull it down.

A transmission gate shorts O1 to O2 while PHOS is low. Without it the high-gain aux pair integrated the tracking signal onto its outputs, which landed on the hold capacitors when the switches closed (up to 20% of the held correction in osloop), and its gate-drain capacitance loaded the latch nodes with the Miller gain while they tracked. With the short the step at the start of each offset phase is the held correction times C(O)/(C(O) + C(hold)), about 8%.

The operating points are from an operating point of the core with PHOS high and PHL low (a scratch deck). The common-mode loop's stability and its settling after ENA are shown by `signoff sim signoff/sugar_lift.toml cmloop --corner CORNER` once the bench is in the configuration.
