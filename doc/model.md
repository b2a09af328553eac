# Real-number model

The model (model/sugar_lift.sv) describes the macro in SystemVerilog with real numbers and runs in Icarus (`iverilog -g2012`). It wakes only at clock, latch and phase edges. The phase generator is its RTL (phasegen_logic), and the analog blocks are one module, sugar_lift_analog, whose parameters all come from block runs at one corner. We use it for records that are too long for the transistors: the trim yield over mismatch samples and the load step.

## Equations

Between events the output droops into the load and the divider's string, with the capacitance that VOUT has between toggles (the output capacitor and the flying capacitor still attached to it):

    C dV/dt = -(iload + i_leak) - V / R

where R is the string's resistance and i_leak the current that the idle doubler draws from VOUT. The model takes the exact solution, an exponential toward -(iload + i_leak) R, from one event to the next.

The comparator decides one tracking delay after each CLK rise (sugar_lift_model delays CLK by tracking_ns and ANDs it with CLK, as PHL is made). DEC goes high, asking for a toggle, when

    V ratio[trim] - VREF - offset + noise x N(0, 1) < 0

with one seeded Gaussian draw ($dist_normal) for every decision. DEC is cleared while ENA is low.

A transfer happens when the doubler's plate state changes. The decode raises plate A only for PHA high and PHB low, so a toggle moves charge and PHB rising with ENA does not. The pump table gives the charge Q(V) into a held output, and after a toggle the new flying capacitor stays on VOUT, so the output steps by

    dV = Q(V) / C

This is exact for a linear pump, because the capacitor that leaves takes its charge with it. The free output of the pump run checks it: 12.30 mV measured against 12.24 mV from Q(V) / C at tt. The table is interpolated between its levels and extended along its end segments, which serves the start-up.

## Parameters

The model bench runs these decks at its corner through the sign-off's header and netlist, so the core is the extracted one. Every figure below is at tt from the model bench in CI on 070969b (`signoff run signoff/sugar_lift.toml`).

| Parameter | Run | tt |
|---|---|---|
| ratio[0..15], R | model/decks/divider.sp, an operating point at each code with VOUT held at 2.80 V | ratio[8] 0.428564, R 1.400 MOhm |
| offset | model/decks/trip.sp, divider, phase generator and core clocked, VOUT held 45 mV above the divider's own level at code 8 and falling 1 mV a period from 5.1 us after EN | trip point 2.8062 V, +2.65 mV at TAP |
| static offset (printed only, at tt alone) | benches/offset.sp on the nominal core | +2.66 mV |
| noise | benches/noise.sp, noise_total_mv (the .noise estimate with the sampled kT/C and input terms) | 0.625 mV |
| tracking_ns | CLK rise to PHL rise in the trip record | 8.71 ns |
| Q(V), supply charge | pump deck written by model/blocks.tcl, one doubler on each held level of 2.2 to 3.0 V driven through and2_4 as by the phase generator, a toggle every fourth period | 9.00 pC and 20.12 pC at 2.80 V |
| C, i_leak | the same deck, a free output sunk by 50 uA, droop between toggles | 723.4 pF, -1.37 nA |

C comes from the block run, not from the netlist. The offset is the clocked trip point rather than the offset bench's figure, because the trip point on the divider includes whatever charge the clocked core draws from TAP through the string's 340 kOhm, which the offset bench's 30 kOhm source hides. Before the core's input stage was changed that was 12 mV (see the notes Model: the static offset missed the tap's charge, and Core: the charge that the clocked core drew from TAP), and now the two agree within 0.02 mV. The noise is the .noise estimate of the tracking phase with the hold capacitors' sampled kT/C and the sampled input noise added, because every decision sees all three. The supply charge covers the doubler alone, so the model's i(vdd) column is the doubler's current and not the macro's.

## Agreement

The model bench runs the function bench's deck on the transistors beside the block runs, runs the model from enable at code 8 and 25 uA, and takes both means over the function bench's own window (measure/record.tcl). The limit is the specification's 15 mV.

| Figure | Model | Transistors |
|---|---|---|
| vout_mean, V | 2.8106 | 2.8094 |
| ripple_mv | 15.63 | 13.01 |
| pump_duty_pct | 15.0 | 15.4 |
| error_mv | 1.21 | |

These figures are from the model bench in CI on 070969b, with the phase generator's RTL and the routed netlist generated from it. In that run the function deck took 780 CPU seconds, on a machine where every whole-macro run took about 3.2 times its CPU time in earlier CI runs. Before the core's input stage was changed the same bench read 2.8359 V against 2.8322 V (3.6 mV, CI on b49debc), and much of that was the trip point's creep in the whole macro while TAP settled under the core's charge.

## Corners

The block runs at the three corners come from `signoff sim signoff/sugar_lift.toml model --corner tt,ss_cold,ff_hot -D model_mode=blocks -j 6`, the first step of `make yield JOBS=6` on 2235b5d, on the core before 070969b, and were not run again at ss_cold and ff_hot since. At tt the trip point is now 2.8062 V and the offset +2.65 mV (see Parameters). The offset bench runs at tt only (see the note Model: the offset bench does not bracket a trip point at ss_cold).

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| trip point at code 8, V | 2.8302 | 2.8270 | 2.8312 |
| offset at TAP, mV | 12.93 | 11.61 | 13.33 |
| static offset, mV | 2.84 | | |
| noise with the sampled terms, mV | 0.513 | 0.457 | 0.561 |
| C, pF | 723.4 | 808.2 | 642.5 |
| R, MOhm | 1.400 | 1.499 | 1.276 |
| i_leak, nA | -1.4 | -3.0 | -0.7 |
| tracking_ns | 8.43 | 10.04 | 8.49 |
| Q at 2.6 / 2.8 / 3.0 V, pC | 11.41 / 9.00 / 6.54 | 7.89 / 5.18 / 2.43 | 13.79 / 11.66 / 9.48 |
| supply charge at 2.8 V, pC | 20.12 | 12.50 | 25.69 |
| step on the free output, mV | 12.56 | 6.79 | 18.05 |

On the core before 070969b, with these parameters and the typical-trim code held, the model reads close to the regulate bench of the transistors (figures of the model from model_backend::measure with a 16 us run and noise seed 1, in a scratch Tcl loop over the parameter files of `make yield` on 2235b5d; those of the transistors from the results table of the README, CI on 1462547):

| Corner, load | Model, code 10, V | Transistors, code 10, V |
|---|---|---|
| tt, 5 uA | 2.8003 | 2.7987 |
| tt, 50 uA | 2.7968 | 2.7926 |
| ss_cold, 5 uA | 2.7941 | 2.7905 |
| ss_cold, 50 uA | 2.7914 | 2.7857 |
| ff_hot, 5 uA | 2.8040 | 2.8020 |
| ff_hot, 50 uA | 2.8006 | 2.7977 |

This check was not repeated on the present core. Note that the model's run starts from enable and the regulate bench from the running state, and the windows differ, so this is a check and not a row.

## Trim yield

model/yield.tcl runs the production procedure (trim::run with model_backend::measure) on 1000 fixed-seed samples. Each sample draws an offset and a divider error from normal distributions with the mean and sigma of the mismatch runs, applies both alike at every corner, trims at tt and 25 uA, and then holds the code at each corner at 5 and 50 uA, the loads of the trimmed-output row. The corner columns of build/yield/samples.csv hold the output farther from 2.80 V of the two. The figures below were taken on the core before 070969b and have not been run on the present core (an open item).

| Input | Run | Figure |
|---|---|---|
| offset | the offset bench's 30 seeds at tt on the drawn core, less the nominal core's static offset (+2.84 mV) | mean -0.50 mV, sigma 1.87 mV at TAP |
| divider | the divider bench's 30 samples at tt, vout_code8 less the nominal | mean -0.14 mV, sigma 2.82 mV at VOUT |
| corners | the model bench's block runs at tt, ss_cold and ff_hot | see Corners |

| Figure | Result |
|---|---|
| within 20 mV after the trim at tt | 1000 of 1000 (100%) |
| within 50 mV at tt, ss_cold and ff_hot, code held, 5 and 50 uA | 1000 of 1000 (100%) |
| largest error after the trim | 11.6 mV (mean of the magnitudes 4.1 mV) |
| codes chosen | 9 (103), 10 (884), 11 (13) |
| output at the held code, least to greatest | tt 2.7883 to 2.8116 V, ss_cold 2.7820 to 2.8053 V, ff_hot 2.7915 to 2.8151 V |

These figures come from `make yield JOBS=6` on 2235b5d, whose last step stopped on an undefined variable of model/yield.tcl and was rerun alone (`tclsh model/yield.tcl build/yield 1000`, about 11 minutes of one core) on 20ab2db, which defines it, with the first's three sign-off runs as its inputs. The decision noise enters every sample with its own seed. The offset mismatch is the drawn core's offset after cancellation as the offset bench measures it, which is 1.87 mV sigma against the specification's 1.5 mV (an open row), so the yield holds with the core as it is.

## Load step

model/loadstep.tcl runs the model at tt and the typical-trim code (9) from enable at 5 uA, steps the load to 50 uA at 20 us and back to 5 uA at 60 us, and stops at 100 us. It writes build/loadstep/record.txt (time, vout, iload) and a summary.

| Figure | Result |
|---|---|
| mean at 5 uA before the step | 2.7952 V |
| mean at 50 uA | 2.7913 V |
| mean at 5 uA after the step | 2.7948 V |
| lowest output within 2 us of the rise, below the mean before it | 11.6 mV |
| highest output within 2 us of the fall, above the mean at 50 uA | 10.0 mV |
| recovery after the rise and after the fall | 0 us |

Recovery is the time after a step until the output stays inside the band that it settles in, taken over the last 10 us of that load and widened by three sigma of the decision noise at VOUT (4.3 mV at tt), so that single noisy decisions do not count as a departure. With the 2 mV of the first version and the larger noise figure, one peak late in the 50 uA stretch read as a recovery of 23.7 us. Pulse skipping has no loop filter to slew, so the first decision after the rise already pumps more often and the output never leaves that band. The droop and the overshoot are mostly the ripple itself (a 12.6 mV step at tt). These figures come from `make loadstep` on 070969b (`signoff sim signoff/sugar_lift.toml model --corner tt -D model_mode=blocks -j 1 --out build/loadstep/blocks`, then `tclsh model/loadstep.tcl build/loadstep`).

## Runs

| Command | What it does |
|---|---|
| `make model` | the model bench at tt: block runs, model, function deck and error_mv |
| `make yield` | the trim procedure over 1000 mismatch samples through the model (model/yield.tcl), outside CI |
| `make loadstep` | 5 to 50 to 5 uA through the model at the typical-trim code (model/loadstep.tcl), outside CI |

The trim procedure's model back end is trim/model.tcl (model_backend::measure), which trim::run calls as it calls the ngspice back end. The model compiles with the phase generator's RTL from rtl/files.f, or rtl/phasegen_logic.sv where no file list exists. The environment variable SUGAR_LIFT_RTL may name other files.

The model run bench (model/run.sv, module sugar_lift_run) takes its plusargs:

| Plusarg | Use |
|---|---|
| +params=FILE | the corner's parameter file, written by the block runs |
| +iload_ua=N | load in uA |
| +seed=N | seed of the decision noise |
| +code=N | trim code |
| +stop_us=N | run length |
| +record=FILE | the record, in the columns of the whole-macro benches |
| +vdd=N | optional, must match the parameter file's supply |
| +noiseless | optional, no decision noise |
| +step_ua, +step_from_us, +step_to_us | optional load step |
| +vout_start=N | optional output at time zero (0 V by default) |

## Limits of the model

The offset is one number for each corner, so the trip point's slow rise after enable is not modelled. TAP follows VOUT at the string's ratio at once, although the capacitive divider holds the code-8 ratio for fast steps. At code 9 that is a difference of about 0.6% of a 12 mV step, which settles within 0.6 us. The mismatch of the yield run is applied alike at every corner.
