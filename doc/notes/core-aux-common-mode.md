# Core: common mode of the aux outputs

PMOS current sources with resistors to a diode gave the right output level, but the resistors then carried the common-mode current and charged the hold capacitors with a time constant of about 270 ns, which the hold switches see only half of the time, so the hold common mode took about 1.5 us to settle after enable. A PMOS load with its gates on the resistor midpoint (the classic resistive common-mode feedback) settles quickly but puts the outputs at VDD less a PMOS gate drive, about 0.8 V at ss_cold, where the hold switches have no drive. The aux pair now has plain res_high_po loads from VDD. Their drop scales with the bias current, which scales with VDD less a gate drive, so the outputs stay near 1.2 V from ss_cold to ff_hot, the load adds no transistor mismatch and the hold common mode settles within about four periods.

Shown by `signoff sim signoff/sugar_lift.toml osloop --corner tt` (hold common mode against time in the run folder's osl.txt).
