# Whole macro: the ramp let the time step grow past the latch

With the ramp in place of the last seven delay cells, the phase bench and the core's benches passed, but the whole macro at tt and 50 uA regulated at 2.846 V with 38.3 mV of ripple and 190 uA from VDD, against 2.791 V, 14.4 mV and 173 uA with the cell chain. After the enable wait the comparator read the output low with TAP up to 27 mV above VREF, so the start-up burst ran on, much as in the note Phase generator: the poly-line tracking delay broke the whole macro.

The decision record showed that PHL went from rail to rail in every period this time, and that the front end tracked the right way, with L1 below L2 for TAP above VREF. The time points showed the cause. The cell chain had kept ngspice's step near 0.2 ns from the CLK rise to the PHL rise, because a cell was switching all the time. The ramp is a straight line, so the step grew to about 2 ns, and one step held the ramp's trip, the PHL edge and the first nanosecond of the latch's regeneration. The latch then came out on the wrong side in most periods. A 1 pF guard node behind a copy of PHL did not make ngspice reject that step. This is the same fault as the note Core: latch decisions followed the time step, which the offset and osloop benches already avoid with a 0.1 ns step.

With the step held to 0.2 ns or 0.5 ns the same deck regulated, and both gave the same output to 0.1 mV in every period (2.7837 to 2.7949 V over the last 1.5 us) and a trip point about 1.5 mV above VREF at TAP. With 1 ns the decisions went wrong again and the output ran away, and 0.7 ns regulated within 0.2 mV of the 0.5 ns run with 8% fewer iterations, which leaves too little margin. A breakpoint every 0.5 ns over the latch phase also worked, but cost more. The regulate, startup, function and reenable benches therefore hold the step to 0.5 ns. At tt and 50 uA the scratch run with 0.5 ns took 55 768 Newton iterations and 124 s for 3.16 us, against 58 857 iterations and 130 s for 3.11 us with the cell chain and the 5 ns step.

Shown by scratch copies of the regulate deck at tt and 50 uA (the run.sp of `signoff sim signoff/sugar_lift.toml regulate --corner tt --at iload=50u -j 1 --out /tmp/track/reg50`) that also save TAP, G1, G2, Y1, Y2, L1, L2, PHL, PHLD, ISO, clk_late and the ramp, with tmax 5 ns, 1 ns, 0.7 ns, 0.5 ns and 0.2 ns, with the guard node, and with the breakpoint source.
