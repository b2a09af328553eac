# Core: offset loop compensation and latch disturbance

The loop has two poles, the hold capacitors fed by the aux transconductance and the Y nodes. With the Y pole near 3 ns the step response overshot by 8% and still missed the 1% band at the end of the phase. A res_high_po of about 8 kOhm in series with each hold capacitor adds a zero near the Y pole. The correction pair takes its gate from the node between switch and resistor, and no current flows in the resistor once the switch is open, so the held value is unchanged.

The latch drives Y1 and Y2 to the rails and, through the correction pair's gate-drain capacitance, moves the held correction by about 25 mV while holding. That charge returns when the Y nodes are reset, but the aux outputs had been driven by the same swing and dumped a few millivolts onto the hold capacitors when the switches closed at the start of PHOS. The hold switches now close only after the Y reset (PHOS and PHOS delayed by four dlygate4sd3 cells), the aux outputs are equalized until then, and the correction pair is smaller (W 2, L 0.5) to halve its overlap.

Shown by `signoff sim signoff/sugar_lift.toml osloop --corner ss_cold` (held correction K1 - K2 against time in osl.txt).
