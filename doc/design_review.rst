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
     - A capacitive divider of 1.75 pF on TAP in the code-8 ratio, and input switches with half-size dummies (transmission gates until K1).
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

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms against the specification and the plan, and the plan was revised (tracking interval, run length, core layout). Items V1 to V7 are faults of the first cut, and P1 to P5 faults of the revised plan. The rebuilt offset loop then had a review of its own, which worked cases through it with scratch simulations and the extracted wiring added as lumped capacitors (items C1 to C5). Unless a run says otherwise, a figure comes from the drawn and extracted core (``signoff sim signoff/sugar_lift.toml BENCH --corner CORNER``, which simulates the core from build/core.gds).

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 20 16

   * - Item
     - Failing case
     - Fix
     - Run
     - Figure
   * - V1
     - The aux amplifier had res_high_po loads, no common-mode feedback and a 9.6 uA tail, unlike the specified circuit.
     - PMOS current-source loads with their gates on the midpoint of two res_high_po resistors across the outputs, a sink on the midpoint that lifts the outputs for the hold switches, and a 7.2 uA tail. The outputs are shorted outside the offset phase. The common-mode row first missed (586 / 308 / 588 ns), because the hold capacitors, equalized while ENA was low, started at VDD and came down only through the tail, so they are cleared to VSS again and a PMOS switch cuts the loads' common source while ENA is low (core-enable-common-mode.md).
     - ``signoff sim signoff/sugar_lift.toml cmloop --corner CORNER`` (cm_enable_settle, at most 400 ns, every corner), ``make crossings``
     - cm_enable_settle 190 / 247 / 142 ns (tt / ss_cold / ff_hot, CI on 2fc0081), met; 582 ns at the ss_cold_low crossing, where the in-phase swing of the held common mode reaches the band, open (crossing_cm_settle)
   * - V2
     - The offset after cancellation was 2.3 mV sigma, and the latch fired at about 60% of the front end's gain.
     - The budget measured by threshold-shift runs (core-offset-budget.md), diode keepers on the input drains, fewer and wider latch-node load fingers, and a tracking ramp of 8.2 to 9.8 ns (P2). The offset bench's search now covers about 17 mV, so every seed gives a figure (core-offset-bench.md).
     - ``signoff sim signoff/sugar_lift.toml offset --corner tt`` (offset_sigma, 30 seeds)
     - 1.87 mV on the drawn core with the ramp and the settled search (2235b5d, G5), 2.00 mV with the earlier search (CI on 2fc0081), 2.98 mV before the ramp, 1.67 mV on the schematic with the poly line; open after four attempts (core-offset-residual.md)
   * - V3
     - The no-load supply current was 50.2 uA against 45 uA.
     - Aux tail cut, the comparator's four-cell delayed latch phase replaced by a poly-line stage, the enable sequence's registers clock-gated once settled, seven tracking delay cells replaced by one ramp. About fifteen cuts of the aux, input and correction tails each left the offset loop unsettled at some corner with 20 fF more on its nodes (core-supply-current.md).
     - regulate at no load (idd_noload), osloop core_idd_ua
     - idd_ua 57.3 at tt and no load (CI on 1462547; 56.9 in CI on 2fc0081), open after three attempts: the drawn core takes 38.1 uA, 7.6 uA of it the switching of its extracted wiring; the gating saved 1.3 to 2.2 uA and the ramp 2.1 uA
   * - V4
     - At 50 uA the regulate run drooped 35 to 50 mV in the enable wait, ran a start-up burst, overshot to 2.837 V at ff_hot, and its window held four toggles. The 22 mV first toggle had no known cause.
     - The preset allows for the wait's droop and aims just above the trimmed part's trip point, and the pump's floating nodes start where a running pump leaves them. The 22 mV first toggle was the bench's start state (both flying nodes at 2.25 V). The window excludes the first toggle and holds at least eight intervals at full load, and the reenable rows run at 5 and 50 uA.
     - regulate (regulate_window, at least 8 intervals at 50 uA), reenable at both loads, tests/window.test.tcl (a doubled first toggle leaves every figure unchanged)
     - first toggle 10.7 mV against 10.6 to 11.0 mV later (was 21.2 mV), no burst at any corner
   * - V5
     - The no-load regulate run took 24.5 CPU minutes and set CI's wall time.
     - Costs measured with ngspice's counts (whole-macro-cost.md): the phase generator sets 94% of the iterations. The maximum step is set apart from the print step, runs start from the running state and stop after the last toggle that the window needs. Tolerances are unchanged.
     - CPU time of every whole-macro run, closing note of this work
     - no-load run 741 CPU seconds (was 24.5 minutes), still over 10 minutes (open as cpu_time); .ci/run 19 min 51 s on 8 cores on 2fc0081, within 22 minutes
   * - V6
     - The crossings had been run for the pump only.
     - Every block's shortest bench at four crossings, outside CI (benches/crossings.toml, ``make crossings``).
     - crossings.md
     - every row holds at every crossing on the drawn core with the ramp (settle margin 0.8 to 2.3 ns) except cm_enable_settle at ss_cold_low, 582 ns, open as crossing_cm_settle
   * - V7
     - The settling margin was 1.49 ns at ss_cold before the wiring was drawn.
     - A first placement was extracted early (L 85 fF, Y 38 fF a side), the routing tidied, then the latch-node load fingers merged into fewer wider devices.
     - osloop on the extracted core (offset_settle, every corner)
     - settle_margin_ns 11.11 / 10.71 / 8.40 (tt / ss_cold / ff_hot, CI on 2fc0081), extracted
   * - P1
     - Longer tracking alone leaves about 1.65 mV.
     - The budget carries each measured term. The latch pair and the cross-coupled PMOS are the largest left.
     - core-offset-budget.md
     - latch pair 0.75 mV, cross-coupled PMOS 0.76 mV, aux pair 0.57 mV (schematic, tt)
   * - P2
     - A 10 ns tracking delay from 19 more delay cells would add about 13 uA.
     - A poly line into one delay cell broke the whole macro, since its far end never settled (phasegen-tracking-line.md). The last seven cells are now one ramp: a small gate capacitor held at VDD and discharged by a mirrored copy of a local bias built like the core's, into a NOR whose threshold sits near the NMOS threshold, with feedback that pulls the ramp to VSS once it trips (phasegen-ramp-threshold.md). The whole-macro benches hold the step to 0.5 ns, because one longer step held the ramp's trip, the PHL edge and the latch's regeneration (phasegen-ramp-timestep.md).
     - ``signoff sim signoff/sugar_lift.toml phases --corner CORNER`` (tracking_ns), regulate at every corner
     - tracking_ns 8.18 / 9.80 / 8.43 (tt / ss_cold / ff_hot; 8.18 / 9.80 / 8.43 again in CI on 2fc0081) and 7.70 to 11.85 at the crossings; the whole macro regulates at every corner
   * - P3
     - From the regulated state the no-load run still needs about 250 periods, and a window that opens on the preset toggle would let the preset move ripple and duty.
     - The window excludes the first toggle, and the per-period cost was measured with ngspice's counts.
     - tests/window.test.tcl, whole-macro-cost.md
     - 314 periods and 300 426 iterations at no load
   * - P4
     - The extracted wiring adds 10 to 20 fF to each latch node, which would turn the 1.5 ns margin negative.
     - First placement extracted before the routing was finished, long differential runs spaced with an empty track after each matched net, latch-node fingers merged.
     - layout-latch-node-wiring.md, osloop on the extracted core
     - L 27.3 / 26.8 fF, Y 21.3 / 18.9 fF, O 26.4 / 26.1 fF, H 24.6 / 24.4 fF a side (core-layout.md), the clocked couplings on L1 and L2 evened to 2.5 fF in all
   * - P5
     - Benches that probe extracted names fail on the schematic, and under a layout fault an unlabelled inner net voids the bench.
     - Benches probe schematic names, which signoff maps, and every probed inner net is labelled in the core's top cell, spelled as the flattened extraction names it (xcomp_L1, xloop_K1).
     - ``signoff run signoff/core.toml`` (the hold-plate fault fails LVS while the noise bench still runs)
     - fault caught by LVS
   * - C1
     - With the extracted wiring the rebuilt loop did not settle within the offset phase (settle_margin_ns -67.8 / -108.8 / -22.7 at tt / ss_cold / ff_hot), its held correction overshooting by 16 to 40%.
     - Latch-node capacitance cut at its source (fewer, wider load fingers) and the loop re-sized on the extracted core.
     - osloop on the extracted core
     - settle_margin_ns 11.11 / 10.71 / 8.40, tracking_gain 4.10 / 4.00 / 3.66, extracted (CI on 2fc0081)
   * - C2
     - The latch fired at about 55% of the front end's gain, because the slow tracking node ate the longer tracking interval.
     - Merging the load fingers shortened the tracking node's time constant, and the ramp (P2) gives 8.2 to 9.8 ns of tracking.
     - offset
     - offset_sigma 2.98 mV with about 4.5 ns of tracking and 2.00 mV with the ramp, on the drawn core; open with V2
   * - C3
     - The loop and bias took 13.1 uA at tt, and the core 28.5 uA against the 16 uA budget.
     - Open. Settling with 20 fF more on each loop node needs the 7.2 uA aux tail and the 2.4 uA sink, and no cut of the input or correction tail held at every corner (core-supply-current.md).
     - osloop core_idd_ua, a scratch osloop with the added capacitors
     - core_idd_ua 38.1 / 29.4 / 48.5 (tt / ss_cold / ff_hot, CI on 2fc0081), extracted, open
   * - C4
     - The aux outputs sat at 0.81 V at ss_cold, leaving 0.11 V of overdrive on the hold PMOS.
     - Larger sink on the common-mode midpoint, LVT hold PMOS.
     - scratch operating point at ss_cold
     - outputs 0.97 V, 0.43 V overdrive (schematic)
   * - C5
     - With EN low a DC path ran from VDD through the load-off switch, a feedback resistor, a hold switch and its zero resistor into the clearing switch, 16.6 uA on the core at tt.
     - The hold capacitors were equalized while ENA was low instead of cleared to VSS. They are now cleared again, with a PMOS switch that cuts the aux loads' common source while ENA is low, so no path remains.
     - a scratch EN-low deck at tt built from the osloop run folder, outside the project
     - 19.8 uA before, 0.005 uA after, with the clock stopped; 0.010 uA once the hold capacitors were cleared again behind the load switch (V1), the extra path not found (core-enable-common-mode.md)

Review of the synthesised logic and the model
---------------------------------------------

The phase generator's logic moved into RTL (rtl/phasegen_logic.sv), which the stock OpenROAD flow places and routes and from whose routed netlist cells/phasegen.spice is now generated, and the macro got a real-number model. Items G1 to G5 were met while building them. The change then had a review of its own, which worked cases through the RTL, the constraints, the generated netlist, the sequence bench and the model with scratch runs on a clone of the project (items L1 to L6).

.. list-table::
   :header-rows: 1
   :widths: 6 30 24 22 18

   * - Item
     - Failing case
     - Fix
     - Run
     - Figure
   * - G1
     - With the platform's defaults the flow built three clock trees of nine clkbuf_8 and put a delay cell on every port, 50 cells where the hand-placed netlist had about 30, so PHA and PHB would have reached the doubler through a delay cell.
     - No clock tree for clock nets of about ten pins within 50 um, no port buffers (phasegen-flow-clock-tree.md).
     - ``make flow``, cells of 6_final.v
     - 37 cells, no clock buffer
   * - G2
     - The flow drove PHA from an and2_1 and PHB from a nor2_1 (0.44 and 0.84 ns edges at the slow corner), so each toggle moved less charge and the ripple at tt and 50 uA rose from 17.0 to 18.7 mV.
     - Both pump-phase gates are kit cells named in the RTL, and the constraints hold their edges to 0.3 ns (phasegen-flow-pump-drive.md).
     - regulate at tt and 50 uA, flow (slew check)
     - see L3
   * - G3
     - With the offset bench's static offset the model read 2.810 V at code 8 and 25 uA against 2.832 V on the transistors. The clocked core draws about 1.75 fC a period from TAP through the string's 340 kOhm, which leaves TAP 12 mV below the string's level.
     - The model's offset is the trip point of a clocked run of the divider, the phase generator and the core (model-tap-charge.md). The charge itself was cut later (K1).
     - ``signoff sim signoff/sugar_lift.toml model --corner tt`` (model_agreement)
     - error_mv 2.3 (model 2.8345 V, transistors 2.8322 V) on 8e4586d, before the changes of L3 and L5; 3.6 in CI on 1462547 after them
   * - G4
     - The trip run held VOUT at a fixed 2.845 V, so with the planted divider fault every latch already read low and the model bench gave no figure.
     - The trip run starts 45 mV above the divider's own level at code 8 (model-trip-start.md).
     - the model bench on a copy with tests/faults/divider_segment.patch
     - model 2.8873 V, transistors 2.8837 V under the fault, 53 mV above the clean model
   * - G5
     - In CI on 1462547 one seed of the offset bench gave no figure. The search's first decision came from the period 125 ns after ENA, before the offset loop had settled from its clear, and sent the search 8 mV the wrong way with too little reach left to come back.
     - The search starts with the decision 275 ns after ENA, and the measure takes no decision from the first 250 ns (core-offset-search-start.md).
     - ``signoff sim signoff/sugar_lift.toml offset --corner tt`` (offset_sigma, 30 seeds), tests/comparator.test.tcl
     - 30 of 30 seeds, 1.87 mV sigma on 2235b5d (2.00 mV with the old search on 2fc0081); open with V2
   * - L1
     - Serious. Powered up with EN high, a part could hold ENA high, the flag set and ena_fall low. ena_fall was clocked through the gate whose enable was NOT flag, so the wait stayed in reset and the pump never moved (2000 periods, VOUT 0 V, scratch Icarus bench).
     - The falling-edge sequence gate's enable is NOT (flag AND ena_fall), and the datasheet asks for EN low for two clock periods after power-up (phasegen-upset-state.md).
     - ``tclsh benches/logic.tcl`` (logic_bench), which forces that state and requires the pump to restart
     - 0 failures, 29 with the old enable
   * - L2
     - Minor. The sequence bench's re-enable never took the output below its trip point, so a flag that EN low did not clear passed it (failures 0).
     - After the re-enable the load returns and the pump must resume, and a second re-enable from a discharged output must burst.
     - logic_bench
     - 20 failures with the flag left out of its reset, 0 on the design
   * - L3
     - Minor. The constraints and the phase bench loaded PHA and PHB with 20 fF, but the doubler's inputs measure 22.9 and 25.3 fF and the wiring adds about 5 fF, and into that an and2_2 gives 0.36 ns at the slow corner, over the 0.3 ns limit.
     - and2_4 pump-phase gates, loads of 28 and 31 fF in the constraints and the phase bench.
     - flow (setup, hold, slews), phases and regulate at every corner in the sign-off
     - setup 2.416 ns, hold 0.161 ns, no slew violation; ripple 18.96 mV at tt and 50 uA (was 17.58 mV with and2_2)
   * - L4
     - Minor. The README and the model page quoted the model's figures from a run with a stand-in of the RTL.
     - Figures replaced by the sign-off's run on the real RTL.
     - model
     - error_mv 3.6, CI on 1462547
   * - L5
     - Minor. The model's decision noise was the .noise figure alone (0.26 mV at tt), half of the estimate with the sampled kT/C and input noise.
     - The model takes noise_total_mv of the noise bench.
     - model, ``make yield``
     - noise 0.513 mV at tt in the model's parameters (CI on 1462547)
   * - L6
     - Minor. The phase generator's page said that the doubler can transfer charge when PHB rises with ENA, but its decode moves no plate from (0, 0) to (0, 1).
     - Sentence corrected.
     - reading of cells/doubler.spice
     - none
   * - K1
     - Serious. TAP sat 10 to 16 mV low: each period it recharged G1 (52 fF) and the gate charge of a 0.28 V drain step.
     - Wider keepers, PMOS input switches, smaller pair (core-tap-charge.md).
     - kickback
     - 3.50 / 3.65 / 2.85 mV, CI on 070969b
