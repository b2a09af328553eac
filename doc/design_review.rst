Design review
=============

The plan was broken by reading and hand calculation before any circuit was drawn, and the cases below are the faults that held. Each has its fix and the run that shows it. Figures are from the schematic at the typical corner (tt: 1.80 V, 27 C), with the slow-cold and fast-hot figures beside them where the case turns on them. All of them come from the whole sign-off run (``signoff run signoff/sugar_lift.toml``), which runs every bench named here at tt, ss_cold and ff_hot, except S7, which is a crossing outside the sign-off's corners, and the regulate figures, which come from ``signoff sim signoff/sugar_lift.toml regulate --corner CORNER --at iload=LOAD`` with the regulate bench as committed.

Serious
-------

.. list-table::
   :header-rows: 1
   :widths: 6 30 24 22 18

   * - Item
     - Failing case
     - Fix
     - Run
     - Figure at tt
   * - S1
     - In regulation the charging switch's gate rests at VOUT, and with its body at VSS it stops 0.2 V short of VDD at ss_cold, which cuts the capacity below the 52 uA needed.
     - Charging switches in an isolated p-well with the body at VDD, gates kicked to about 2 VDD, Cfly of 12 pF.
     - ``signoff sim signoff/sugar_lift.toml pump --corner ss_cold`` (recharge_mv, at most 30 mV), and pump_duty at ss_cold and 50 uA in the sign-off.
     - recharge_mv 0.004 (ss_cold 0.006), charge_pc 9.16 (ss_cold 5.51), pump_duty_pct 29 at 50 uA (ss_cold 46)
   * - S2
     - A registered decision reached the clock gate one edge late, so the pump fired twice and the ripple at ff_hot and 5 uA grew to about 46 mV.
     - The clock gate (dlclkp on inverted CLK) takes DEC straight from the comparator's set-reset latch.
     - ``signoff sim signoff/sugar_lift.toml regulate --corner tt --at iload=5u`` (toggles_per_pump, exactly 1, a row of the sign-off at every corner), ripple row.
     - toggles_per_pump 1 at 5 and 50 uA, at every corner
   * - S3
     - Behind the transmission-gate tree, the comparator's kickback landed on about 25 fF at TAP, giving 50 to 80 mV at ss_cold.
     - A capacitive divider of 1.75 pF on TAP in the code-8 ratio, and transmission-gate input switches with half-size dummies.
     - ``signoff sim signoff/sugar_lift.toml kickback --corner tt`` (kickback row, at most 5 mV, every corner).
     - kickback_mv 0.53 (ss_cold 0.66, ff_hot 0.39)
   * - S4
     - A switch equalizer against a cross-coupled load made the tracking gain negative at ss_cold and about 2 at ff_hot, and a gain above 5 slowed the loop past its phase.
     - Diode-connected PMOS beside the cross-coupled pair in a fixed ratio, so the net load is a ratio of like devices.
     - ``signoff sim signoff/sugar_lift.toml osloop --corner tt`` (tracking_gain between 3 and 6 and settle_margin_ns, rows at every corner), offset_sigma row.
     - tracking_gain 4.60 (ss_cold 4.79, ff_hot 3.99), settle_margin_ns 4.25 (ss_cold 1.49, ff_hot 7.75)
   * - S5
     - DEC kept its state through disable and the comparator resolved on its own mismatch just after enable, so the burst could stop at once, or push a re-enabled output to about 2.95 V.
     - DEC and the hold capacitors are cleared while ENA is low, the pump waits eight periods, the burst runs only while valid decisions read low, and the first high decision ends it.
     - Startup row at every corner, ``signoff sim signoff/sugar_lift.toml reenable --corner tt`` (overshoot_mv, at most 50 mV), phases bench (sequence_errors, exactly 0).
     - startup_us 2.99 (ss_cold 4.24, ff_hot 2.04), overshoot_mv 18.7 (ss_cold 14.8, ff_hot 26.8), sequence_errors 0
   * - S6
     - A divider cut at its bottom floats every tap up and overstresses the tree's 1.8 V devices with EN low.
     - The string is never cut. With EN low the pump is off, so the string only discharges VOUT.
     - ``signoff sim signoff/sugar_lift.toml reenable --corner tt`` (divider_stress_v, at most 1.98 V, every corner).
     - divider_stress_v 1.80, which is VDD itself (ff_hot 1.98)
   * - S7
     - At ss, -40 C, 1.62 V and cap low a 10 pF flying capacitor left no margin for 52 uA.
     - Cfly of 12 pF.
     - A plain ngspice run of the pump at that crossing, outside CI (doc/notes/doubler-s7-crossing.md).
     - charge_pc 4.31 at the crossing, so 52 uA needs 60% of the periods
   * - S8
     - The ripple budget had no room for decision noise, and 10 pF on 500 pF gave 38 mV at ff_hot.
     - Cout of about 700 pF, a comparator noise target of 0.6 mV, and the noise share of the ripple stated beside the transient figure.
     - Ripple row at ff_hot in the sign-off, ``signoff sim signoff/sugar_lift.toml noise --corner tt``.
     - ripple_mv 18.8 at ff_hot and 5 uA (21.2 at 50 uA), noise_mv 0.34 from .noise, 0.62 with the sampled kT/C and input terms
   * - S9
     - When a bottom plate rises, the flying node jumps toward 2 VDD before its transfer switch conducts, forward-biasing the switch's drain into a well held at VOUT by up to 1.16 V.
     - Thick-oxide transfer switches in one n-well switched to the higher flying node, an edge selector that lifts the well with each rising plate, and a weak tie to VDD while VOUT is low.
     - ``signoff sim signoff/sugar_lift.toml pump --corner ff_hot`` (well_forward_mv, at most 400 mV, in regulation and through start-up, every corner).
     - well_forward_mv 289 (ss_cold 270, ff_hot 270)

Minor
-----

.. list-table::
   :header-rows: 1
   :widths: 6 40 32 22

   * - Item
     - Failing case
     - Fix
     - Run
   * - m1
     - The delay-cell gaps shorten the offset phase to about 21 ns at ss_cold.
     - The loop is budgeted to settle in 18 ns, and the osloop bench times the phase at the core's own PHOS pin.
     - osloop, settle_margin_ns at every corner
   * - m2
     - Hold switches near 0.86 V lose their drive at ss_cold.
     - Aux outputs held near 1.2 V by their loads, transmission-gate hold switches.
     - osloop at ss_cold
   * - m3
     - The noise budget left out the hold capacitors' kT/C and the input noise sampled in the offset phase.
     - Hold capacitors of at least 0.3 pF, both terms printed beside the .noise figure.
     - noise (ktc_hold_mv, sampled_input_mv)
   * - m4
     - The CPU budget left out the trim chain of two whole-macro runs.
     - The trim bench checks the committed code itself, and skips the re-measure when the code stays at 8.
     - trim
   * - m5
     - The toggle flip-flop and the start-up flag had no reset, so PHA and PHB read unknown after reset.
     - Every flip-flop is reset by EN low, directly or through ENA.
     - phases (sequence_errors while EN is low)

Second reading of the plan
--------------------------

A second reading found faults in how the benches measured, rather than in the circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 40 32 22

   * - Item
     - Failing case
     - Fix
     - Run
   * - R1
     - A short regulate window at light load could read the preset output instead of the regulated one, and at no load could hold no pump toggle, so the supply current left out the pump.
     - The window starts at a pump toggle after both decision values have been seen and ends on the last toggle, at least two whole pump intervals later, or the bench fails. The preset sits 10 mV above the target so no burst runs, and the run is sized from the load.
     - regulate, and tests/window.test.tcl (too few intervals fails)
   * - R2
     - Start-up was timed against the run's own mean, so a start that stalled low passed against a lowered band.
     - The final mean comes from a regulated window that begins after the start-up limit and holds skipped decisions, and the bench fails unless that mean lies within 2.75 to 2.85 V.
     - startup, and tests/window.test.tcl (a stalled start)
   * - R3
     - A settling margin measured against the value held at the end of the phase can never be negative.
     - The final value is the held correction after at least eight more phases. The last entry into its 1% band is timed in the first phase, and a loop that has not entered by the phase's end reads the negative of the phase time it still needs.
     - osloop, and tests/settle.test.tcl (a 12 ns loop reads -32 ns)
   * - R4
     - Core benches that apply their own phases hide a short offset phase or a slow tracking delay of the real phase generator.
     - The osloop, offset and kickback benches drive the core from the phase generator's netlist at the same corner, and the phase length is read at the core's PHOS pin.
     - osloop, offset, kickback
   * - R5
     - Neither the direction of the trim code nor the sign of the error was defined, and a typical part trims to code 8 whichever way they are taken.
     - The error is measured minus 2.80 V, and every higher code lowers VOUT by 18 mV. The divider bench checks codes 6 and 10 on the transistors, and the trim tests show that a code with the wrong direction fails the part.
     - ``signoff sim signoff/sugar_lift.toml divider --corner tt`` (lower_6_mv and lower_10_mv, 30 to 42 mV), tests/trim.test.tcl
