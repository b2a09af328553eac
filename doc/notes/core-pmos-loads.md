# Core: regular PMOS loads left no headroom at ss_cold

With pfet_01v8 loads the diode pair needed 0.98 V of gate drive at tt for 0.9 uA a finger, so Y1 and Y2 sat at 0.82 V and would fall below 0.5 V at ss_cold, below what the correction pair needs under gates near 1.2 V. The loads are now pfet_01v8_lvt (0.43 V at tt), which puts the Y nodes near 1.44 V at tt and above 1 V at ss_cold. Their larger mismatch is static and is cancelled by the offset loop.

Shown by `ngspice -b` on an operating-point deck of the core in the tracking phase at tt.
