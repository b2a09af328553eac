# Phase generator

The phase generator (cells/phasegen.spice) is built from sky130_fd_sc_hd cells and one small analog stage, the tracking ramp. It makes the comparator's offset and latch phases from CLK, runs the enable sequence, and turns the comparator's decision into pump toggles on PHA and PHB. The sequencing logic is SystemVerilog (rtl/phasegen_logic.sv) that the OpenROAD flow synthesises, places and routes, while the stages that set analog intervals stay hand-written kit cells (cells/phasegen_timing.spice). cells/phasegen.spice is generated from the two by `make netlists`, so edit the RTL or the timing stages and regenerate it, never the other way round.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | also VPWR/VPB and VGND/VNB of every cell |
| CLK | input | 20 MHz clock, one decision a period |
| EN | input | asynchronous enable, active high |
| DEC | input | decision from the comparator's set-reset latch, high when the output is low |
| PHOS, PHOSB | output | offset phase and its complement, about 30 fF each |
| PHL, PHLB | output | latch phase and its complement, about 30 fF each |
| PHA, PHB | output | pump phases to the doubler's drivers, about 28 fF (PHA) and 31 fF (PHB) with their wiring |
| ENA | output | synchronised enable to the core, about 20 fF |

## Phases

CLK is buffered once (clk_buf) and drives four dlygate4sd3_1 cells, whose output is clk_gap, and then the tracking ramp, whose output is clk_late. PHL is the AND of CLK, clk_late and PHOSB, so it rises one tracking delay after CLK rises and falls with CLK. PHOS is the NOR of CLK, PHL and clk_gap, so it falls with the CLK rise and rises about 2 ns after the CLK fall at tt, once PHL has fallen. Each phase is also gated by the other's output (PHOSB into the latch-phase gate, PHL into the offset-phase gate), as a backstop to the delays. Each complement is taken from the same gate output as its phase, one stage apart.

The figures below come from the sixth period after ENA rises in benches/phases.sp, run at reltol=1e-4 (see the note The delay chain's timing depends on reltol). All crossings are at VDD/2. The latch phase is PHL high, from the end of tracking to the CLK fall.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset_phase_ns (PHOS high) | 23.01 | 22.75 | 23.59 |
| tracking_ns (PHOS fall to PHL rise) | 8.18 | 9.80 | 8.43 |
| latch phase (PHL high), ns | 16.80 | 15.22 | 16.56 |
| gap_ns (smallest non-overlap) | 2.01 | 2.23 | 1.43 |
| pair_skew_ns (a phase against its complement) | 0.07 | 0.13 | 0.06 |
| delay_cell_ns (one dlygate4sd3_1 of the gap) | 0.405 | 0.330 | 0.295 |
| ramp_stage_ns (clk_gap rise to clk_late rise) | 6.48 | 8.36 | 7.19 |
| ramp_rail_mv (ramp off its rail at the CLK fall and at the next CLK rise) | 0.10 | 0.04 | 0.16 |

Note that the delay cells run faster at ss_cold than at tt (0.33 ns against 0.40 ns a cell), so the shortest offset phase (22.8 ns) is at ss_cold. Before the ramp, the tracking interval was eleven cells (4.51, 3.75 and 3.29 ns at tt, ss_cold and ff_hot), and the latch fired at about half the front end's gain.

## Tracking ramp

The ramp sets the tracking interval with one node instead of a chain. While clk_gap is low, a PMOS holds the ramp node at VDD. When clk_gap rises, the PMOS turns off and an NMOS switch connects the node to a current source, which discharges it at a constant rate. The node drives a nor4_1 with its four inputs tied, and two inv_1 follow it to make clk_late. Once clk_late rises, an NMOS in parallel with the current source pulls the node to VSS, which ends the NOR's crossing current and gives clk_late an edge of about 0.1 ns. The charge drawn in a period is the node's capacitance times VDD, whatever the delay, and the delay is set by the current.

| Part | Device | Why |
|---|---|---|
| bias | PMOS enable switch, eight res_high_po of 0.35 um by 400 um (about 3.2 MOhm), diode NMOS 1 um by 1 um | the core's bias topology, about 0.37 uA at tt, off while ENA is low |
| current source | NMOS 3.5 um by 1 um on the diode's gate | 3.5 times the bias current, sets the delay |
| capacitor | NMOS gate, 1 um by 0.5 um, about 4 fF beside the NOR's input | no capacitor corner, unlike a MIM capacitor |
| detector | nor4_1, inputs tied | four stacked PMOS put the threshold near the NMOS threshold |
| feedback | NMOS 0.42 um by 0.15 um, gate on clk_late | pulls the ramp to VSS once the stage has switched |

The detector's low threshold is what holds the delay over the corners. The ramp swings about VDD - VT before the NOR switches, and the current is set by VDD - VGS over the resistor, so the supply and the threshold mostly cancel and the delay follows the resistor and the gate capacitance. An inverter at VDD/2 spread the delay 1.8 times from ff_hot to ss_cold (see the note Phase generator: a ramp into an inverter spread 1.8 times over the corners).

The longer tracking lets the latch fire nearer the front end's full gain. On the drawn core at tt, the offset bench found a trip point for each of the first nine seeds, from -0.33 to +3.49 mV (1.24 mV sigma about a mean of +2.23 mV, and +2.20 mV on the nominal core), with `signoff sim signoff/sugar_lift.toml offset --corner tt --samples 9 -j 3`. With the cell chain, the same nine seeds left three without a figure (one beyond the search's 7.9 mV, two whose readings did not bracket one trip point), and the other six spread from -2.87 to +4.36 mV, in the same command on a scratch copy of the project before the ramp. The offset row needs all 30 seeds, which were not run.

With ENA low, the bias's PMOS switch is off, its diode node is pulled to VSS, and a second PMOS on ENA holds the ramp node at VDD, so the stage draws only leakage even when the clock has stopped high. After ENA rises, the bias takes a few periods to charge its diode node through the resistor. In a regulate record at tt and 50 uA (a scratch copy of the regulate deck that also saves PHL) the ramp did not reach the NOR's threshold in the first three periods after ENA, the fourth tracked about 2.5 ns long, and the later ones were within about 0.4 ns of the settled interval. All of that lies inside the eight-period enable wait, whose decisions are not used, and the offset phases run as usual meanwhile.

The stage's own current, from a scratch deck of the stage alone with its own supply (the four gap cells, the ramp and the PHL gate), was 1.62 uA at tt, 1.24 uA at ss_cold and 2.91 uA at ff_hot, of which the bias takes 0.37, 0.28 and 0.49 uA. The seven cells that it replaces drew about 0.7 uA each (about 4.9 uA).

The tracking interval holds at the crossings of doc/notes/crossings.md and at the ends of the supply range. The bench column is tracking_ns from `signoff sim benches/crossings.toml phases --corner ss_cold_low,ff_hot_low_supply,ff_cold_high,ss_hot_low`, where every crossing also gave sequence_errors 0 and wait_periods 8. The scratch column is the deck above, measured from the clock buffer's output, and it agrees with the bench within 0.7 ns where both were run.

| Case | tracking_ns, bench | latch phase, bench, ns | CLK buffer to PHL, scratch, ns |
|---|---|---|---|
| tt | 8.18 | 16.80 | 8.8 |
| ss_cold | 9.80 | 15.22 | 9.8 |
| ff_hot | 8.43 | 16.56 | 9.1 |
| ss_cold_low | 7.70 | 17.32 | 8.0 |
| ff_hot_low_supply | 11.85 | 13.14 | 12.4 |
| ff_cold_high | 7.95 | 17.04 | 8.5 |
| ss_hot_low | 7.93 | 17.05 | 8.6 |
| tt, 1.62 V | | | 10.3 |
| tt, 1.98 V | | | 8.2 |
| ss, -40 C, 1.98 V, resistors and capacitors high | | | 6.7 |
| ff, 85 C, 1.62 V, resistors and capacitors low | | | 9.8 |

The ramp is within 0.2 mV of its rail at the CLK fall and at the next CLK rise at every corner and crossing of the bench (ramp_rail_mv), and clk_late is low again within 2.5 ns of the CLK fall in every scratch case.

## Enable sequence

EN passes two dfrtp_1 (clocked by the CLK rise, reset by EN), and the second drives ENA through a buffer. ENA therefore falls as soon as EN falls, through the second flip-flop's reset and one buffer, and rises just after a CLK rise. A copy of ENA retimed to the CLK fall (ena_fall) resets the flip-flops that are clocked by the CLK rise, and ENA resets those clocked by the CLK fall. Each reset is thus released half a period away from its flip-flops' clock edge.

A three-bit counter on the CLK rise sets wait_done on the eighth rise after ENA, and stops. The decisions used at the eight CLK falls after ENA rises are ignored, and the ninth is the first that can toggle the pump. The bench's wait_periods figure is the whole number of periods from ENA rise to the first PHA edge, so 8 is the expected value.

| Register | Clock | Reset | Function |
|---|---|---|---|
| sync1, ena | gclk_wait | EN | enable synchroniser |
| ena_fall | gclk_flag | EN | ENA retimed, resets the rising-edge registers |
| count0..count2, wait_done | gclk_wait | ena_fall | eight-period enable wait |
| wait_fall | gclk_flag | ENA | wait_done retimed for the rising-edge gate |
| flag | gclk_flag | ENA | start-up flag, set by the first DEC low after the wait |
| tog_fall | gclk_fall | ENA | pump toggle on the CLK fall |
| tog_rise | gclk_rise | ena_fall | second pump toggle of the start-up burst, on the CLK rise |

## Clock gating

Every register runs from one of four dlclkp_1 clock gates. The gates on clk_buf pass the CLK rise and those on clk_n pass the CLK fall, so every register is a rising-edge flip-flop (dfrtp_1 or dfrbp_1). Two gates serve the pump toggles and two stop the enable sequence's registers once they can no longer change. Once the flag is set, only the gate of tog_fall passes an edge, and only in a period whose decision reads low.

| Gate | Clock | Enable | Registers | Stops |
|---|---|---|---|---|
| xcgwait (gclk_wait) | clk_buf | NOT wait_done | sync1, ena, count0..count2, wait_done | at the CLK rise after wait_done is set |
| xcgflag (gclk_flag) | clk_n | NOT (flag AND ena_fall) | ena_fall, wait_fall, flag | at the CLK fall after the flag is set, once ena_fall is set |
| xcgfall (gclk_fall) | clk_n | DEC AND wait_done | tog_fall | in every period whose decision is skipped |
| xcgrise (gclk_rise) | clk_buf | DEC AND wait_fall AND NOT flag | tog_rise | except in the start-up burst |

Each sequence gate takes its enable from a register of its own group, and the register's reset clears it. When EN falls, wait_done (through ena_fall) and the flag (through ENA) are cleared asynchronously, so both gates open again, and on the next enable every register runs exactly as on the first. The registers that the gates stop hold constant values by then, which the following chain of implications shows. wait_done can only be set after ENA and ena_fall are high, and a set wait_done holds the counter. The flag can only be set at a CLK fall that sees wait_done, and wait_fall samples wait_done at the same edge.

An enable changes only just after its own gate's clock edge (at the earliest through the gate, a clock-to-output delay and one inverter), so each gate has about half a period of setup. The bench prints the smallest interval from a sequence gate's clock edge to its enable falling as gate_hold_ns, which must exceed the gate's hold time. The kit's Liberty gives dlclkp_1 a hold time of at most 0.47 ns at ss, -40 C, 1.60 V for clock edges up to 2.5 ns, and a negative one at ff, 100 C, 1.95 V. When EN falls, an enable rises at an arbitrary time. A gate that then passes a runt edge or none does no harm, because all of its registers are held in reset while EN is low.

## Pulse skipping and the start-up burst

Two of the clock gates drive the toggle flip-flops. The falling-edge gate is clocked by inverted CLK with DEC AND wait_done as its enable, so its latch follows DEC while CLK is high and passes the CLK fall when DEC is high. DEC is taken straight from the comparator's latch here, because a registered decision would reach the gate one edge late and make the pump fire twice. The rising-edge gate is clocked by CLK with DEC AND wait_fall AND NOT flag as its enable, so during the burst it passes the next CLK rise as well. PHA is the XOR of the two toggle bits and PHB its complement, both ANDed with ENA.

| Decision at a CLK fall | Toggles in that period |
|---|---|
| any, ENA low or within the wait | none |
| DEC high, flag clear (burst) | two, at the CLK fall and the following CLK rise |
| DEC low, after the wait | none, and the flag is set |
| DEC high, flag set | one, at the CLK fall |

For example, a re-enable with VOUT still charged sees DEC low at its first decision after the wait, sets the flag at once and never bursts. With EN low, PHA and PHB are both low. PHB rises with ENA, which puts the doubler in its first state. That edge is not a toggle and moves no charge, because the doubler's decode raises plate A only for PHA high with PHB low, and both plates stay where they were when PHA is low.

## Synthesised logic and hand-placed stages

| Part | Source | Why |
|---|---|---|
| enable synchroniser, ena_fall, wait counter, flag, wait_fall, the four clock gates, the toggle flip-flops, the PHA and PHB gates | rtl/phasegen_logic.sv, through the flow | ordinary sequential logic, which the flow times at the slow and fast corners |
| clock buffer (clkbuf_4), the four gap cells, the tracking ramp, the PHL and PHOS gates with their drivers and complements | cells/phasegen_timing.spice, hand-written | they set the gap, the tracking interval, the non-overlap and the pair skew, which the flow cannot see, and a resizer would change them |

The clock gates, the clock inverter and the two pump-phase gates are kit cells instantiated by name in the RTL, so the flow keeps them as written. rtl/sim/kit_cells.v models them for Icarus, and rtl/files.f lists what `iverilog -g2012 -f rtl/files.f` compiles from the repository root. The pump phases are and2_4 cells because the doubler transfers less charge a toggle on slower edges, and an and2_2 gave 0.36 ns at the slow corner into the doubler's measured input load. The flow's own choice (an and2_1 for PHA and a nor2_1 for PHB, 0.44 and 0.84 ns edges at the slow corner) lowered the step per toggle from 11.0 to 10.6 mV and raised the ripple at tt and 50 uA from 17.0 to 18.7 mV (see the note Phase generator: slow pump phases from the flow). The timing stage's clkbuf_4 drives the logic's clk pin, so clk_buf now feeds seven pins, four of them in the logic.

`make flow` runs flow/flow.tcl, which takes the RTL through the stock flow for sky130hd (flow/config.mk, flow/constraint.sdc, work folder build/flow), times the routed database one Liberty corner at a time (flow/timing.tcl), and runs the reset test on the routed netlist with the kit's Verilog models. It prints the worst setup and hold slack over the two corners and the violations left by the detailed router, and it fails on an unconstrained endpoint, a slew or capacitance violation, or an unknown output of the routed netlist. The corners are ss at -40 C and 1.60 V and ff at -40 C and 1.95 V, with every delay derated by 5% in the direction that hurts. They bind at both ends, since the kit's hot views of the same netlist (ss at 100 C and 1.60 V, ff at 100 C and 1.95 V) gave 2.666 ns of setup and 0.172 ns of hold slack against 2.533 and 0.164 ns, on the netlist with and2_2 pump gates.

| Constraint | Value | Reason |
|---|---|---|
| CLK | 50 ns, both edges | the falling-edge registers and gates run from the clock inverter |
| DEC | 7 to 17 ns after the CLK rise | the set-reset latch changes about 12 ns after the CLK rise at tt (regulate record), after the tracking interval, which is 7.7 to 11.9 ns over the corners and crossings; it holds until the next latch phase |
| EN | false path | it only resets the synchroniser, whose outputs release every other reset in step with CLK, and those releases are timed as recovery and removal |
| ENA, PHA, PHB | within 5 ns of their clock edge, 32, 28 and 31 fF | the doubler keeps the rest of the half period for its transfer; the PHA and PHB loads are the doubler's inputs (22.9 and 25.3 fF at tt) and about 5 fF of wiring |
| PHA, PHB edges | at most 0.3 ns | the doubler's charge per toggle falls on slower edges |

The clock nets hold about ten pins within 50 um, so the flow builds no clock tree and puts no buffers on the ports (see the note Phase generator: the flow's clock tree and port buffers). Every clock-gate enable, both pump gates among them, has its setup and hold checked against its own gate's clock edge, and the worst of them was 0.31 ns of hold at the fast corner (cgflag) on the netlist with and2_2 pump gates.

| Figure | Value | Corner |
|---|---|---|
| setup_slack_ns | 2.416 | slow (the 5 ns output budget of PHA and PHB) |
| hold_slack_ns | 0.161 | fast |
| route_violations | 0 | |
| cells | 37, with no clock buffer | |
| run time | about 60 s on one core, timing and reset test included | |

These come from `signoff sim signoff/sugar_lift.toml flow --corner tt` (the same as `tclsh flow/flow.tcl`) on the RTL with the and2_4 pump gates and the enable of L1 in the design review. Two runs gave the same routed netlist.

`make netlists` runs the flow and then flow/netlist.tcl, which reads the routed netlist (6_final.v), writes one X line a cell in the kit's SPICE pin order with VPWR and VPB on VDD and VGND and VNB on VSS, leaves out cells without signal pins (the flow's netlist holds none), and copies the body of cells/phasegen_timing.spice in with its own net names. Each logic net gets its wire capacitance from the flow's parasitics (6_final.spef, 0.1 to 6.9 fF a net), and the ports get the earlier estimates for the wiring outside the block. Nets keep the flow's names (count[0] becomes count0), except three that the phase bench probes, which are named after the clock-gate pin that they feed: wait_done_n (cgwait/GATE), flag_n (cgflag/GATE) and clk_n (cgflag/CLK). CI runs `make netlists-check`, which regenerates the file under build/flow and fails when it differs from the committed one.

The phase bench on the generated netlist gives the same figures as the hand-placed netlist within a few picoseconds, since the stages that set them are unchanged.

| Figure | tt, before | tt, generated | ss_cold, before | ss_cold, generated | ff_hot, before | ff_hot, generated |
|---|---|---|---|---|---|---|
| offset_phase_ns | 23.01 | 23.02 | 22.75 | 22.77 | 23.59 | 23.59 |
| tracking_ns | 8.18 | 8.17 | 9.80 | 9.80 | 8.43 | 8.43 |
| gap_ns | 2.01 | 2.01 | 2.23 | 2.23 | 1.43 | 1.43 |
| pair_skew_ns | 0.07 | 0.07 | 0.13 | 0.13 | 0.06 | 0.06 |
| delay_cell_ns | 0.405 | 0.407 | 0.330 | 0.335 | 0.295 | 0.296 |
| ramp_rail_mv | 0.10 | 0.09 | 0.04 | 0.04 | 0.16 | 0.16 |
| wait_periods | 8 | 8 | 8 | 8 | 8 | 8 |
| sequence_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| gate_hold_ns | 0.40 | 0.41 | 0.67 | 0.69 | 0.31 | 0.32 |

The generated columns come from `signoff sim signoff/sugar_lift.toml phases --corner tt,ss_cold,ff_hot -j 3` on the netlist with the and2_4 pump gates, with 28 and 31 fF on PHA and PHB, and the earlier ones from the tables above (20 fF on each).

On the whole macro the generated netlist regulates as the hand-placed one did. With the first generated netlist (and2_2 pump gates), at tt and 50 uA, `signoff sim signoff/sugar_lift.toml regulate --corner tt --at iload=50u -j 1` reads 2.7929 V, 17.58 mV of ripple, 29.27% duty, one toggle a pump and 174.65 uA from VDD, against 2.7927 V, 17.03 mV, 29.27%, 1 and 174.13 uA for the hand-placed netlist in the same command on a scratch copy of the project. The extra 0.5 uA is mostly the second clkinv_2 that the flow clones onto clk_buf, and the ripple difference is one pumping decision that falls a period later (see the note Phase generator: slow pump phases from the flow). Start-up at tt and 50 uA (`signoff sim signoff/sugar_lift.toml startup --corner tt -j 1`) takes 3.087 us, against 3.09 us in CI on 2fc0081. At ss_cold, `signoff sim signoff/sugar_lift.toml startup --corner ss_cold -j 1` takes 4.241 us against 4.24 us, and at ff_hot and 5 uA, `signoff sim signoff/sugar_lift.toml regulate --corner ff_hot --at iload=5u -j 1` reads 2.8035 V and 19.03 mV against 2.804 V and 18.9 mV (both in CI on 2fc0081). With the and2_4 pump gates the same regulate command read 2.7926 V, 18.96 mV, 28.57% and 171.8 uA, since the sharper edges move more charge a toggle and cut the drivers' crossing current. The sign-off's figures on this netlist at every corner are in the README.

## Supply current and simulation cost

We measured the phase generator's own supply current in regulation with a scratch copy of benches/phases.sp, which feeds the phase generator from a source of its own, so the kit drivers' current is left out. After the enable, the wait and a burst of two decisions, the flag is set by a low decision at 0.65 us. From then on DEC reads high at every fourth decision, which gives five toggles in the 20-period window from 0.70 to 1.70 us (25% of the decisions, near the 29% of the regulate run at tt and 50 uA). The current is the average over the window. The counts are ngspice's rusage at the window's end less those at a stop at its start, in the same run, with the regulate bench's transient settings (1 ns print step, 5 ns largest step, KLU and default tolerances).

| Corner | Current before | Current after | Iterations before | Iterations after | Accepted points before | Accepted points after | Rejected points before | Rejected points after |
|---|---|---|---|---|---|---|---|---|
| tt | 17.95 uA | 16.38 uA | 18 437 | 18 427 | 2 569 | 2 565 | 755 | 746 |
| ss_cold | 15.65 uA | 14.31 uA | 19 001 | 19 479 | 2 416 | 2 489 | 756 | 832 |
| ff_hot | 21.99 uA | 19.78 uA | 16 836 | 16 521 | 2 543 | 2 543 | 755 | 686 |

The window's analysis CPU was 47.1, 38.3 and 27.7 s before and 43.8, 34.1 and 37.4 s after (tt, ss_cold, ff_hot), which follows the host's load from other jobs more than the netlist.

The gates save 1.3 to 2.2 uA, about a tenth of the phase generator's current. They leave the time step where it was, because the stopped flip-flops switched at the same instants as clk_buf, the delay chain and the phase gates, which set the time points. The cost of a period can therefore fall only with fewer stages switching after each CLK edge, which means a shorter tracking delay chain. The whole macro agrees (regulate bench at tt and 50 uA, `signoff sim signoff/sugar_lift.toml regulate --corner tt --at iload=50u -j 1`, the core drawn).

| Figure | Before | After |
|---|---|---|
| vout_mean | 2.8013 V | 2.8013 V |
| ripple_mv | 14.793 | 14.787 |
| pump_duty_pct | 29.03 | 29.03 |
| toggles_per_pump | 1 | 1 |
| idd_ua | 173.24 | 171.72 |
| transient iterations | 48 099 | 47 404 |
| accepted points | 6 465 | 6 465 |
| rejected points | 1 931 | 1 759 |

The analysis CPU of these runs (176 s before and 194 s after) moved with the host's load from other jobs, so the iteration counts are the figure to compare.

The tracking ramp then took the last seven delay cells out, and the whole-macro benches now hold the step to 0.5 ns (see the note Whole macro: the ramp let the time step grow past the latch). Before is the cell chain with the 5 ns step, after is the ramp with the 0.5 ns step, each from `signoff sim signoff/sugar_lift.toml regulate --corner CORNER --at iload=LOAD -j 1` on the drawn core.

| Run | vout_mean, V | ripple_mv | pump_duty_pct | idd_ua | Newton iterations | analysis CPU, s |
|---|---|---|---|---|---|---|
| tt, no load, before | 2.7965 | 15.50 | 1.093 | 58.60 | 293 684 | 749.5 |
| tt, no load, after | 2.7939 | 12.97 | 1.087 | 56.51 | 291 294 | 750.3 |
| tt, 50 uA, before | 2.7906 | 14.42 | 28.57 | 173.27 | 58 857 | 129.7 |
| tt, 50 uA, after | 2.7894 | 14.77 | 27.91 | 168.48 | 55 768 | 157.8 |
| ss_cold, 50 uA, before | 2.7822 | 8.25 | 46.15 | 166.81 | 50 289 | 109.1 |
| ss_cold, 50 uA, after | 2.7807 | 8.31 | 46.15 | 165.15 | 42 769 | 102.9 |
| ff_hot, 50 uA, before | 2.7943 | 25.30 | 22.22 | 187.18 | 59 948 | 152.4 |
| ff_hot, 50 uA, after | 2.7955 | 22.51 | 22.22 | 185.30 | 61 830 | 176.1 |

Every run kept toggles_per_pump at 1. The no-load current fell by 2.1 uA, less than the 4.9 uA that seven cells draw, because the ramp stage takes about 1.6 uA itself at tt. The cost of a run hardly moved. The ramp saves device evaluations, but the 0.5 ns step adds time points in the quiet stretches, so the no-load run still takes about 12.5 CPU minutes. The CPU seconds of the after runs were taken with three runs at once beside other jobs, so the iteration counts are again the figure to compare.

The other whole-macro benches with the ramp and the 0.5 ns step held their rows, from `signoff sim signoff/sugar_lift.toml startup --corner tt,ss_cold,ff_hot`, `signoff sim signoff/sugar_lift.toml function --corner tt` and `signoff sim signoff/sugar_lift.toml reenable --corner tt --at iload=50u`. The iterations before are those of the note Whole-macro run cost, on the benches of that time, and were not rerun.

| Run | Figure | Newton iterations, before | Newton iterations, after | analysis CPU after, s |
|---|---|---|---|---|
| startup, tt, 50 uA | startup_us 3.14 | 124 037 | 112 938 | 264 |
| startup, ss_cold, 50 uA | startup_us 4.24 | 129 520 | 114 103 | 250 |
| startup, ff_hot, 50 uA | startup_us 2.39 | 106 565 | 106 713 | 262 |
| function, tt, 25 uA | vout_mean 2.827 V | 132 911 | 120 967 | 281 |
| reenable, tt, 50 uA | overshoot_mv 0 | 78 109 | 67 293 | 161 |

## Testbench

benches/phases.sp holds the phase generator alone, with CLK, EN and DEC from PWL sources through inv_2 with 200 ps edges, and the loads in the port table. DEC changes 8 ns after each CLK rise. The decision pattern is DEC high before ENA, low for six wait periods and high for the last two (which must be ignored), high twice (burst), low once (flag), then 1, 0, 0, 1, 1, 0, 1, 1. EN then falls for about 1.5 periods and rises again, DEC stays high through the second wait and the burst's first decision, then reads low once (flag) and high once, which must give a single toggle. Those last decisions show that the gated registers get their clocks back after a re-enable, since a flag left clear would burst again. The bench counts PHA edges while ENA is high in a window around each CLK fall and compares them with the expected count. It also flags any window in which PHA or PHB is above 20% of VDD while disabled, or PHA and PHB sit at the same level while running. sequence_errors is the number of windows that break a rule. The phase timing comes from a first run of 480 ns at reltol=1e-4, from the CLK rise at 425 ns, the sixth after ENA rises, because the ramp's bias is off until ENA and a period before it would show no PHL at all.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wait_periods | 8 | 8 | 8 |
| sequence_errors | 0 | 0 | 0 |
| gate_hold_ns | 0.40 | 0.67 | 0.31 |

Every figure of this page from benches/phases.sp comes from `signoff sim signoff/sugar_lift.toml phases --corner CORNER -j 1` at tt, ss_cold and ff_hot on the netlist with the sequence gates.

In scratch runs at tt the check caught three planted faults, each applied to a copy. With the flag left out of the rising-edge gate, five windows after the flag read two toggles for one. With the wait ending one period early, wait_periods read 7 and the last wait decision of each enable read two toggles for none. With the sequence gate of the falling-edge registers enabled by NOT wait_done (one enable for both sequence gates), that gate stopped before wait_fall was set, and the three burst windows read one toggle for two.

Nets that a bench may probe, under the instance (for example v(xdut.xphasegen.wait_done) in a whole-macro bench), are clk_buf, clk_n, clk_gap, ramp, ramp_bias, ramp_trip, clk_late_n, clk_late, ena_fall, count0..count2, wait_done, wait_done_n, wait_fall, flag, flag_n, gate_fall, gate_rise, gclk_wait, gclk_flag, gclk_fall, gclk_rise, tog_fall and tog_rise. Other nets of the logic carry the flow's names, which can change with any run of the flow.
