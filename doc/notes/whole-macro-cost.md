# Whole-macro run cost

A whole-macro run costs about 3 CPU seconds for every simulated 50 ns clock period on this host, and almost all of it is set by the phase generator. We measured where the time goes with ngspice's own counts (`rusage time totiter traniter tranpoints accept rejected` after the transient), in scratch copies of the regulate deck cut to 1.5 us at tt and 50 uA, with the same clock and step settings throughout.

| Run, 1.5 us at tt | Iterations | Accepted points | Rejected points | Analysis CPU |
|---|---|---|---|---|
| whole macro | 29 402 | 3 723 | 1 115 | 81.7 s |
| phase generator alone, same clock, DEC from a kit gate | 27 666 | 3 926 | 1 178 | 44.5 s |
| doubler alone, one toggle every fourth period from kit gates | 1 833 | 542 | 30 | 0.14 s |

The phase generator alone needs 94% of the macro's Newton iterations, so its edges set the time step. Each iteration of the whole macro then costs about 2.8 ms against 1.6 ms for the phase generator alone, because every device is evaluated at every iteration (device evaluation is three quarters of the analysis time). A period holds two bursts of activity, after each CLK edge, where the eleven tracking delay cells, the latch phase and the offset phase switch in turn. Of the 143 time points of a period in the first deck, 113 fell in those two 10 ns stretches and 32 were steps of exactly 1 ns, capped by the print step, in the quiet stretches. The per-period cost can therefore fall substantially only with fewer cells switching in the phase generator.

## What the benches changed

The tolerances stay at ngspice's defaults (the note Whole macro: loose truncation error changed the decisions shows why). The benches cut the cost in three ways.

- The maximum step is given apart from the print step (`.tran 1n STOP 0 5n`). With a 1 ns print step and no maximum, ngspice caps every step at 1 ns. This removes about 16% of the accepted points and 6% of the iterations. It moves no regulate figure, and the start-up time by one period. Once the tracking ramp replaced the delay chain, the step was held to 0.5 ns for the latch (see the note Whole macro: the ramp let the time step grow past the latch).
- Regulate and reenable start from the pump's running state, and the regulate preset allows for the enable wait's droop (see the notes Regulate window: the first toggle after enable, and Regulate bench: the preset drooped into a start-up burst at full load). The old no-load deck ran 25.6 us to allow for a 22 mV first toggle and a 10 mV preset. The new one needs the enable wait, a droop of a few millivolts to the trip point and three pump intervals.
- The regulate run stops about 25 ns after the last toggle that its window can need, counted by a bench-side counter on PHA (`stop when` in the control block). The run-length formula is kept only as the upper limit, so it can stay conservative without costing time.

| Same deck, tmax 1 ns against 5 ns | Iterations | Accepted | vout_mean | ripple_mv | pump_duty_pct | idd_ua | toggles_per_pump |
|---|---|---|---|---|---|---|---|
| tt, 50 uA, 2.96 us, 1 ns | 61 513 | 8 689 | 2.80173 | 16.505 | 27.5 | 158.71 | 1 |
| tt, 50 uA, 2.96 us, 5 ns | 58 212 | 7 318 | 2.80173 | 16.529 | 27.5 | 158.67 | 1 |
| tt, 5 uA, 5.94 us, 1 ns | 121 177 | 17 238 | 2.80534 | 12.957 | 3.774 | 61.23 | 1 |
| tt, 5 uA, 5.94 us, 5 ns | 113 691 | 14 416 | 2.80533 | 12.969 | 3.774 | 61.19 | 1 |

The start-up bench at ss_cold and 50 uA gave startup_us 4.239 with a 1 ns step and 4.192 with 5 ns, and a final mean of 2.7755 against 2.7761 V (`signoff sim signoff/sugar_lift.toml startup --corner ss_cold --at tmax=1n`). The start-up time moves in whole periods, because VOUT enters the band on a toggle, and here it moved by one. The CPU seconds of single runs vary by 10 to 20% with the load that other jobs put on the host, so the iteration counts are the figure to compare.

The counter itself is nearly free: the same 1.5 us at tt and 50 uA took 29 475 iterations with it against 29 402 without. The phase generator of the core's branch (commit 7936b0c, with a poly-line tracking delay in place of seven delay cells) took 105 time points a period in the enable wait against 123, about 15% fewer. Its whole-macro run is not comparable beyond that, because on that commit every decision read low and the pump ran away.

## Cost of each run

Every whole-macro run of the sign-off, on the benches as committed, from `signoff sim signoff/sugar_lift.toml regulate --corner tt --at iload=0`, `signoff sim signoff/sugar_lift.toml regulate --corner ss_cold,ff_hot,tt --at iload=5u,50u`, `signoff sim signoff/sugar_lift.toml reenable --corner tt,ss_cold --at iload=5u,50u` (and the same with `--corner ff_hot`), `signoff sim signoff/sugar_lift.toml startup` and `signoff sim signoff/sugar_lift.toml function trim`. CPU is ngspice's analysis time, read from each run's log, with the host's load average between 8 and 9 on 8 logical CPUs from other jobs. At that load an iteration cost 2.5 to 5 ms, against about 3 ms on a quieter host, so the iteration counts are the steadier guide.

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| regulate, no load | 15.7 us, 300 426 it., 19.6 min | | |
| regulate, 5 uA | 4.96 us, 94 794 it., 6.9 min | 3.91 us, 78 753 it., 4.1 min | 6.26 us, 103 229 it., 8.5 min |
| regulate, 50 uA | 2.51 us, 49 282 it., 3.1 min | 1.92 us, 40 732 it., 2.4 min | 3.01 us, 50 968 it., 3.9 min |
| startup, 50 uA | 6.1 us, 124 037 it., 9.2 min | 6.1 us, 129 520 it., 9.4 min | 6.1 us, 106 565 it., 8.1 min |
| function, 25 uA | 6.6 us, 132 911 it., 9.3 min | | |
| trim (one run at code 8) | 1.81 us, 34 868 it., 2.9 min | | |
| reenable, 5 uA | 4 us, 76 251 it., 3.2 min | 4 us, 80 409 it., 6.6 min | 4 us, 67 125 it., 4.0 min |
| reenable, 50 uA | 4 us, 78 109 it., 4.5 min | 4 us, 84 472 it., 6.1 min | 4 us, 68 172 it., 4.4 min |

The first decks took 165 s (40 587 iterations over 1.95 us) at tt and 50 uA and 577 s (163 962 iterations over 8.04 us) at tt and 5 uA, in `signoff sim signoff/sugar_lift.toml regulate --corner tt --at iload=50u,5u`, and 24.5 CPU minutes at no load. The no-load run now needs 15.7 us instead of 25.6 us, which is still about 314 periods, because after the first toggle the run needs the interval that follows it and two more for the window, each about 4.5 us. At roughly 950 iterations a period it stays over 10 CPU minutes on any host we have seen, and only a cheaper phase generator can bring it under. The function bench runs from 0 V and took 10.8 minutes (142 560 iterations) over its first 7.1 us. It now stops at 6.6 us, which still leaves three pump intervals after the start-up limit, and its mean moved from 2.80252 to 2.80217 V with the shorter window (`signoff sim signoff/sugar_lift.toml function`).

## What was tried and dropped

- Gear integration (`method=gear`) took 44 915 iterations and 6 403 accepted points for the same 1.5 us, half as many again as the trapezoidal rule.
- A clock without breakpoints (a tanh of a sine into the same kit inverter) took a third of the iterations, but the time step then jumped over clock edges. The pump's first toggle came 650 ns late and VOUT drooped to 2.75 V, so the run was wrong.

## Commands

The 1.5 us runs are `signoff sim signoff/sugar_lift.toml regulate --corner tt --at iload=50u --at stop=1.5u` on the deck and on scratch copies of it, and `signoff sim blocks.toml pg db --corner tt` on a scratch configuration that holds the phase generator and the doubler alone. The tmax pairs are `signoff sim signoff/sugar_lift.toml regulate --corner tt --at iload=50u --at tmax=1n,5n` and the same at 5 uA.
