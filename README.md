# sugar-lift

sugar-lift is a regulated charge-pump doubler, a hard macro for the SkyWater SKY130 process. It makes a 2.80 V rail for a microcontroller's 3 V-class analog peripherals from the 1.62 to 1.98 V core supply, trimmed to ±50 mV with at most 35 mV of ripple, for loads up to 50 uA from -40 to 85 C. A clocked comparator compares a divided copy of the output with the 1.20 V reference once every 20 MHz clock period and lets the doubler make one charge transfer when the output is low (pulse skipping). The comparator cancels its own offset in an offset phase before every tracking phase, so a trim made at one corner holds at every corner.

The whole macro is SPICE on the kit's devices and simulates in ngspice as transistors, the phase generator included. Its sequencing logic is SystemVerilog (rtl/phasegen_logic.sv) that the OpenROAD flow synthesises, places and routes, and cells/phasegen.spice is generated from the routed netlist beside the hand-written stages that set the phase timing (doc/phasegen.md). Everything else is hand-written.

An integrator should start with the datasheet (doc/datasheet.md): pins, electrical characteristics over the corners, curves, the trim procedure, start-up and enable behaviour, and integration notes.

## Block diagram

```
            VDD                                                VOUT (2.80 V, to 50 uA)
             |                                                   |
   PHA,PHB   v                                                   |
  +------->[ doubler: drivers, 2 x 12 pF Cfly, switches, 700 pF Cout ]
  |                                                              |
  |                                      TRIM[3:0]               |
  |                                         v                    |
  |                      TAP  [ divider: res_high_po string, 16 taps, TG tree, TAP capacitors ]
  |                       |
  |                       v
  |   VREF (1.20 V) --->[ core: comparator + offset-cancellation loop + bias ]
  |                       |  DEC              ^ PHOS, PHL, ENA
  |                       v                   |
  +--------------------[ phasegen: sky130_fd_sc_hd cells ]<--- CLK (20 MHz), EN
```

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | core supply |
| VSS | ground | 0 V | |
| VOUT | output | 2.80 V | regulated rail, 0 to 50 uA |
| VREF | input | 1.20 V | reference, a gate load only |
| CLK | input | 0/VDD, 20 MHz | decision and pump clock |
| EN | input | 0/VDD | asynchronous enable, active high |
| TRIM0..TRIM3 | input | 0/VDD | trim code, static; each higher code lowers VOUT by 18 mV |

## Results

Every figure below is from the whole sign-off run in CI, `signoff run signoff/sugar_lift.toml` on a fresh clone of commit 070969b, at the specification's corners: tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The view column says what was simulated. X is transistors in ngspice with the core (comparator, offset loop and bias) from its drawn and extracted layout and the other blocks that the bench holds from their schematics, the phase generator's logic from the flow's routed netlist. S is schematic alone, M the real-number model against view X, and L the logic in Icarus or the OpenROAD flow. The noise figures are the same on the core alone in `signoff run signoff/core.toml`, which ends SIGNOFF PASS. Rows over their limit are open items on the list in signoff/pending.

| Figure | Limit | View | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Mean output at the typical-trim code (9), 50 uA | 2.75 to 2.85 V | X | 2.790 | 2.788 | 2.793 |
| Mean output at the typical-trim code (9), 5 uA | 2.75 to 2.85 V | X | 2.794 | 2.791 | 2.796 |
| Ripple, 50 uA | at most 35 mV | X | 14.7 | 8.3 | 20.9 |
| Ripple, 5 uA | at most 35 mV | X | 13.0 | 7.1 | 18.8 |
| Share of decisions that pump, 50 uA | 1 to 90% | X | 28 | 46 | 22 |
| Start-up to 2% of final, 50 uA | at most 5 us | X | 2.64 | 3.81 | 2.04 |
| Supply current, no load | at most 45 uA | X | 56.7 |  |  |
| Mean output from enable, code 8, 25 uA | 2.75 to 2.85 V | X | 2.809 |  |  |
| Error after the production trim (code 9) | at most 20 mV | X | 7.9 |  |  |
| Comparator offset after cancellation, sigma of 30 seeds | at most 1.5 mV | X | 1.53 |  |  |
| Comparator input-referred noise (.noise estimate) | at most 0.8 mV | X | 0.28 | 0.24 | 0.33 |
| Kickback at TAP, peak deviation from the string's level, VOUT held above and below the trip point | at most 5 mV | X | 3.50 | 3.65 | 2.85 |
| Offset phase left after the loop settles to 1% | at least 0 ns | X | 1.69 | 6.85 | 3.34 |
| Model's mean output against the transistors, code 8, 25 uA | at most 15 mV | M | 1.2 |  |  |
| Self-checking logic bench, failures | 0 | L | 0 |  |  |
| Outputs unknown after reset | 0 | L | 0 |  |  |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | L | 2.416 |  |  |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | L | 0.161 |  |  |
| Violations after detailed routing | 0 | L | 0 |  |  |
| Power efficiency, 50 uA (stretch) | at least 65% | X | 45.9 |  |  |
| Mean output within 25 mV (stretch) | 2.775 to 2.825 V | X | met at both loads and every corner |  |  |

The project's own rows, from the design reviews:

| Figure | Limit | View | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Pump toggles for each pumping decision, 5 and 50 uA | exactly 1 | X | 1 | 1 | 1 |
| VDD less the recharged flying plate | at most 30 mV | S | 0.002 | 0.008 | 0.003 |
| Forward bias of a transfer switch into its well | at most 400 mV | S | 295 | 268 | 269 |
| Re-enable overshoot, 5 uA | at most 50 mV | X | 9.6 | 0.0 | 18.5 |
| Re-enable overshoot, 50 uA | at most 50 mV | X | 4.2 | 0.0 | 11.4 |
| Divider device stress, EN low, VOUT at 2.80 V | at most 1.98 V | X | 1.80 | 1.62 | 1.98 |
| Output at code 6 above code 8, ideal comparator | 30 to 42 mV | S | 36.0 | 36.2 | 35.9 |
| Output at code 8 above code 10, ideal comparator | 30 to 42 mV | S | 36.0 | 36.1 | 35.9 |
| Tracking gain of the comparator front end | 3 to 6 | X | 3.98 | 3.84 | 3.58 |
| Periods whose pump toggles differ from the enable sequence | 0 | S | 0 | 0 | 0 |
| Pump intervals in the regulated window, 50 uA | at least 8 | X | 12 | 12 | 12 |
| Hold capacitors' common mode settled after ENA | at most 400 ns | X | 190 | 248 | 143 |
| TAP's mean less the string's level in regulation, 5 uA | -5 to 5 mV | X | -0.82 | 0.16 | -0.34 |
| TAP's mean less the string's level in regulation, 50 uA | -5 to 5 mV | X | -0.50 | 0.16 | 0.05 |

The four planted faults are caught in the same run: a cross-coupled PMOS width in the core (tracking_gain, 8.52 at tt), a divider tap segment with a slipped decimal point (trim_direction_10, 153 mV), and a registered decision in the phase generator's RTL (logic_bench, 156 failures) in this sign-off, and a hold-plate via left out of the core's layout in the core's own (LVS).

The comparator offset after cancellation reads 1.53 mV sigma over the 30 fixed seeds on the drawn core (mean +2.98 mV, from +0.56 to +5.67 mV) against 1.5 mV, and stays open with its attempts (doc/notes/core-offset-residual.md). The kickback figure is the peak deviation of TAP from the divider string's own level with VOUT held at 2.83 V, where every decision skips, and at 2.74 V, where every decision pumps, read from 2 us after EN. At its trip point the clocked core now draws almost no net charge from TAP. What is left is the capacitance of the input gate's node, about 20 fF, which TAP recharges toward VREF every period, so TAP is pulled toward VREF by a share of VOUT's distance from the trip point while the trip point itself stays in place (doc/notes/core-tap-charge.md). The clocked trip run of the model bench puts the drawn core's trip 2.65 mV high at TAP, the same as the offset bench's static figure of the nominal core (2.66 mV), so the production trim moves the typical-trim code from 8 to 9. The change to the input stage cut the offset loop's settling margin to 1.69 / 6.85 / 3.34 ns (11.16 / 10.77 / 8.24 ns before), because its first phase after a step now overshoots slightly and creeps back, and the margin with extra capacitance on the loop nodes has not been measured on this layout. With the noise of the hold capacitors' kT/C and of the sampled input added, the noise estimate is 0.63 / 0.58 / 0.67 mV. The comparator's tracking interval comes from one current-starved ramp in the phase generator (8.2 / 9.8 / 8.4 ns at tt / ss_cold / ff_hot, doc/phasegen.md), and the whole-macro benches hold the time step to 0.5 ns so that the latch's decision does not follow the step.

The decision noise does not appear in the transient runs, which are noiseless. Its share of the ripple is estimated from the noise figure: 0.67 mV rms at TAP (ff_hot, with the sampled terms) is 1.56 mV rms at VOUT, which spreads the trip level by about ±4.7 mV (±3 sigma) on top of the transient ripple.

## Model

A real-number SystemVerilog model (described on the page Real-number model) steps from edge to edge with the phase generator's RTL and with parameters from block runs at the same corner. At tt it reads a mean of 2.8106 V at code 8 and 25 uA against 2.8094 V on the transistors, an error of 1.2 mV against 15 mV (the model bench in CI on 070969b, the core extracted, the other blocks schematic). The model takes the comparator's offset from a clocked run of the divider and the core, and its decision noise from the noise bench with the sampled terms added. Through the model, the production trim passed every one of 1000 mismatch samples (`make yield`, doc/model.md), in a run on the core before the change of 070969b that was not repeated.

## Running it

The whole macro regulating at typical and 50 uA, about 7 CPU minutes (409 s in CI on 070969b; it builds the core's layout first):

    make regulate

The project's tests, which CI runs before it builds the layout and runs both sign-offs:

    make test

Other targets:

| Target | What it does |
|---|---|
| `make flow` | takes the phase generator's logic through the OpenROAD flow (flow/flow.tcl) into build/flow, about a minute |
| `make netlists` | the flow, then cells/phasegen.spice from its routed netlist (flow/netlist.tcl) |
| `make layout` | draws the core in Magic (layout/core.tcl) and writes build/core.gds |
| `make curves` | the runs behind the datasheet's curves, outside CI: regulate at 5, 10, 20, 35 and 50 uA, start-up, regulate and start-up with 1 nF more on VOUT, each at tt, ss_cold and ff_hot, and the offset bench's 30 seeds, into build/curves (about 100 CPU minutes, 56 minutes on two cores; CORES=2 by default, GROUPS picks some of regulate, startup, offset and cextra) |
| `make plots` | draws doc/core.png from the built GDS, and the datasheet's curves and doc/curves.md from build/curves with gnuplot (gnuplot-nox, not installed by CI) |
| `make regulate-all` | every operating point of the regulate bench that the sign-off runs, about 81 minutes of CPU in CI on 070969b (42 in CI on 1462547, on a machine about three times faster) |
| `make crossings` | each block's shortest bench at the four crossings of the specification's ranges (doc/notes/crossings.md), outside CI |
| `make trim` | the production trim at typical on the drawn core, which writes the typical-trim code to trim/typical_trim.spice |
| `make model` | the real-number model against the transistors at typical, about 9 CPU minutes |
| `make yield` | the production trim over 1000 mismatch samples through the model, outside CI, about an hour of CPU |
| `make loadstep` | a 5 to 50 to 5 uA load step through the model, outside CI |
| `make signoff` | both sign-offs, the drawn core's and the whole macro's |

## Tools

The project needs the `signoff` command, the sign-off tool installed on the design machines, together with ngspice 45, Magic, Netgen, KLayout, Tcl 8.6, Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME` (with Yosys and OpenROAD) and the sky130A kit under `$PDK_ROOT`. `signoff run signoff/sugar_lift.toml` simulates every bench at the typical, slow-cold and fast-hot corners, with the core extracted from its layout, and holds each figure to the specification. `signoff run signoff/core.toml` checks the drawn core alone: DRC in the kit's KLayout deck and in Magic, LVS against cells/core.spice, and the noise row on the extracted core. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in signoff/pending, which CI prints.

## The drawn core

The comparator, the offset-cancellation loop and the bias are drawn by layout/core.tcl with Magic's sky130 device generators (doc/core-layout.md). Every schematic instance is its own device, placed in mirrored rows about one vertical axis, with the input pair as a cross-quad in a guard ring and the other matched pairs interdigitated with dummies. The script takes every size from the netlist, so the layout follows a resized schematic without an edit. The other blocks are still simulated from their schematics with estimated wire loads.

![The drawn core](doc/core.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, hand-written except cells/phasegen.spice; cells/sugar_lift.spice only wires the blocks |
| rtl/ | the phase generator's sequencing logic in SystemVerilog, and simulation models of the kit cells that it instantiates |
| flow/ | the OpenROAD flow's settings, constraints and scripts, and the generator of cells/phasegen.spice |
| layout/ | the core's layout script for Magic, its placement, netlist reader and picture script |
| benches/ | plain ngspice testbenches, one for each figure group, and the logic's Icarus bench |
| measure/ | Tcl that reads the whole-macro records and gives their figures |
| curves/ | the datasheet's curve runs, the figures read from them, and their gnuplot drawing |
| trim/ | the production trim procedure in Tcl, its ngspice and model back ends, and the generated typical-trim include |
| model/ | the real-number SystemVerilog model, its block decks and the Tcl that runs them, the yield and the load step |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| tests/ | tests of the project's own measurement and trim code, and the planted faults (tests/faults/) |
| doc/ | the datasheet, the design review table and the design notes |
