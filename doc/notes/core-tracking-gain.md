# Core: where the tracking gain is measured

Since the input and correction drains were split from the latch nodes, the Y1 and Y2 ports are the drain side of the drain switches, and the regeneration nodes are the comparator's internal L1 and L2. The switches add their own drop to the gain seen at Y1 - Y2, which reached 5.9 at ss_cold. The latch decides on L1 - L2, so osloop and noise measure the gain and the noise there (xcore.xcomp.l1, xcore.xcomp.l2). The 8:12 ratio of cross-coupled to diode fingers gives 4.6 at tt, 4.8 at ss_cold and 4.0 at ff_hot.

Shown by `signoff sim signoff/sugar_lift.toml osloop --corner ss_cold`.
