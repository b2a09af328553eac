# Phase generator: slow pump phases from the flow

The first generated netlist passed the phase bench at every corner, but the whole macro at tt and 50 uA read 18.68 mV of ripple against 17.03 mV on the hand-placed netlist, with 44.13% efficiency against 44.55%. The step of VOUT at each toggle was 10.5 to 10.7 mV against 10.9 to 11.2 mV. The flow had built PHA from an and2_1 and PHB from a nor2_1 of the XOR, in place of two and2_2, which gave the doubler's drivers edges of 0.44 and 0.84 ns at the slow corner, and the doubler then transferred less charge in each toggle.

A max transition on the two ports alone did not help, because the resizer reported both slew violations and repaired neither (the platform sets MATCH_CELL_FOOTPRINT). Both pump phases are now kit and2_2 cells instantiated in the RTL, and the constraints hold PHA and PHB to 0.3 ns edges (an and2_2 gives 0.25 ns at the slow corner), which the flow script checks. The next run read 17.58 mV with 11.0 to 11.2 mV steps, 2.7929 V against 2.7927 V, and the same 29.27% duty. What is left of the ripple difference comes from one pumping decision near 1.64 us that falls one period later than on the hand-placed netlist, which moves the window's extremes.

Shown by `signoff sim signoff/sugar_lift.toml regulate --corner tt --at iload=50u -j 1` on each netlist (the hand-placed one in a scratch copy of the project), with the step at each PHA edge read from the run's record.txt.

A later reading measured the doubler's own drive inputs at 22.9 fF (PHA) and 25.3 fF (PHB) at tt, about 5 fF of wiring more than the 20 fF of the constraints. Into those loads an and2_2 gives 0.36 ns at the slow corner, over the 0.3 ns limit, so both pump-phase gates are now and2_4 cells and the constraints and the phase bench load PHA with 28 fF and PHB with 31 fF. At tt and 50 uA the whole macro then read 2.7926 V, 18.96 mV of ripple, 28.57% duty and 171.8 uA (`signoff sim signoff/sugar_lift.toml regulate --corner tt --at iload=50u -j 1`): the sharper edges move more charge a toggle, which raises the ripple, and cut the drivers' crossing current.
