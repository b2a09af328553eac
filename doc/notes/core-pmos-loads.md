# Core: LVT loads on the latch nodes

With pfet_01v8 loads the diodes needed about 1 V of gate drive, so the latch nodes would fall below 0.5 V at ss_cold, under what the input drain switches and the aux pair need. The loads are pfet_01v8_lvt, which puts the latch nodes near 1.34 V at tt and 0.95 V at ss_cold. The offset loop cancels their larger mismatch in tracking, though not while they latch. The diodes are cut by a PMOS switch while PHL is high, a departure from the plan's fixed load. With them on, the low latch node would pull hundreds of uA through its diode and the high node would stop a threshold below VDD. The length is 0.5 um. At 0.35 um the output conductance fell at 85 C and pulled the ff_hot gain to 2.7, and at 1 um the gates slowed the latch nodes to about 20 MHz and dropped them to 0.93 V at ss_cold.

Shown by an AC run of the core held in tracking at each corner (the tracking_gain part of `signoff sim signoff/sugar_lift.toml osloop --corner CORNER`).
