# Core: the Y nodes were too slow for the offset loop

The first comparator had a long-channel equalizer (W 0.42, L 8) between Y1 and Y2, on while PHL was low, and an aux pair of 8 um2 a side. The equalizer's channel and the aux gates put about 85 fF on each Y node, so the tracking pole sat near 40 MHz (4 ns) at a gain of 4, far too slow for a loop that must settle to 1% in about 20 ns. A shorter equalizer only traded gain for nothing, because its conductance then set the gain and swung with the corner. We removed the PHL-low equalizer, let the diode and cross-coupled loads set the gain alone, halved the aux pair and put a strong reset switch on the Y nodes for the first 1.5 ns of each offset phase instead.

Shown by an AC run of the core in the tracking phase (ngspice, tt), gain and bandwidth of Y1 - Y2 from TAP.

# Core: tracking gain fell below 3 at ff_hot

With a 1.6:1 width ratio between the diode and cross-coupled loads the tracking gain was 3.5 at tt, 4.0 at ss_cold and 2.5 at ff_hot, because at 85 C the input pair loses more gm/Id than the LVT loads. The cross-coupled devices were widened from 1.75 to 1.9 um (ratio 1.5:1), which raises the gain at every corner by about a fifth and moves the ff_hot figure above 3.

Shown by `signoff sim signoff/sugar_lift.toml osloop --corner ff_hot` (tracking_gain).
