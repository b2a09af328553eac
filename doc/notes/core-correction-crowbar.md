# Core: correction pair conducted between the latch nodes

The correction pair first had its drains on the latch nodes. When the latch pulled one node below the correction tail, that device conducted backwards, so a path ran from the high node through both devices into the low one. About 45 uA flowed while PHL was high at tt, the high node stopped 0.35 V below VDD, and the hold capacitors saw the full latch swing through the drain overlap. The correction pair now joins the input drains (the Y1 and Y2 ports), which are cut from the latch nodes and held at VDD while latching.

Shown by an operating point of the core with PHL high and the latch set (plain ngspice -b at tt, device currents from `show`).
