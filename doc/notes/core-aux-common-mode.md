# Core: resistive loads on the aux pair

The plan gives the aux pair PMOS current-source loads with resistive common-mode feedback. PMOS sources with resistors to a diode charged the hold capacitors' common mode through the resistors, which took about 1.5 us to settle, and a PMOS load with its gates on the resistor midpoint put the outputs about 0.8 V low at ss_cold, where the hold switches lose their drive. We kept plain res_high_po loads from VDD. They add no transistor mismatch, their drop scales with the bias current, and at about 0.3 V it keeps the outputs near 1.5 V at tt (1.4 V at ss_cold, 1.6 V at ff_hot). That is close to where ENA low leaves the hold capacitors (VDD), so their common mode settles within a few periods of ENA. The aux pair is LVT so that its tail keeps about 0.28 V under latch-node levels of 0.95 V at ss_cold.

Shown by `signoff sim signoff/sugar_lift.toml osloop --corner ss_cold`.
