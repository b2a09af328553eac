# Phase generator

The phase generator (cells/phasegen.spice) is built from sky130_fd_sc_hd cells only. It makes the comparator's offset and latch phases from CLK, runs the enable sequence, and turns the comparator's decision into pump toggles on PHA and PHB. The netlist is kept as a synthesis tool would write it (flip-flops, clock gates, gates and delay cells), so it can be replaced by the OpenROAD flow's netlist later without changing its ports or its behaviour.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | also VPWR/VPB and VGND/VNB of every cell |
| CLK | input | 20 MHz clock, one decision a period |
| EN | input | asynchronous enable, active high |
| DEC | input | decision from the comparator's set-reset latch, high when the output is low |
| PHOS, PHOSB | output | offset phase and its complement, about 30 fF each |
| PHL, PHLB | output | latch phase and its complement, about 30 fF each |
| PHA, PHB | output | pump phases to the doubler's drivers, about 20 fF each |
| ENA | output | synchronised enable to the core, about 20 fF |

## Phases

CLK is buffered once (clk_buf) and drives an eleven-cell chain of dlygate4sd3_1. PHL is the AND of CLK, the chain's output (clk_late) and PHOSB, so it rises one chain delay after CLK rises and falls with CLK. PHOS is the NOR of CLK, PHL and the fourth cell's output (clk_gap), so it falls with the CLK rise and rises about 2 ns after the CLK fall at tt, once PHL has fallen. Each phase is also gated by the other's output (PHOSB into the latch-phase gate, PHL into the offset-phase gate), as a backstop to the delay cells. Each complement is taken from the same gate output as its phase, one stage apart.

The figures below come from the first period of benches/phases.sp, run at reltol=1e-4 (see phasegen-delay-accuracy.md). All crossings are at VDD/2.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset_phase_ns (PHOS high) | 23.02 | 22.77 | 23.60 |
| tracking_ns (PHOS fall to PHL rise) | 4.50 | 3.75 | 3.28 |
| gap_ns (smallest non-overlap) | 2.01 | 2.22 | 1.43 |
| pair_skew_ns (a phase against its complement) | 0.07 | 0.13 | 0.06 |
| delay_cell_ns (one dlygate4sd3_1 in the chain) | 0.404 | 0.331 | 0.294 |

Note that the delay cells run faster at ss_cold than at tt (0.33 ns against 0.40 ns a cell). The shortest tracking time is therefore at ff_hot, and the shortest offset phase (22.8 ns) at ss_cold.

## Enable sequence

EN passes two dfrtp_1 (clocked by the CLK rise, reset by EN), and the second drives ENA through a buffer. ENA therefore falls as soon as EN falls, through the second flip-flop's reset and one buffer, and rises just after a CLK rise. A copy of ENA retimed to the CLK fall (ena_fall) resets the flip-flops that are clocked by the CLK rise, and ENA resets those clocked by the CLK fall. Each reset is thus released half a period away from its flip-flops' clock edge.

A three-bit counter on the CLK rise sets wait_done on the eighth rise after ENA, and stops. The decisions used at the eight CLK falls after ENA rises are ignored, and the ninth is the first that can toggle the pump. The bench's wait_periods figure is the whole number of periods from ENA rise to the first PHA edge, so 8 is the expected value.

| Register | Clock | Reset | Function |
|---|---|---|---|
| sync1, ena_q | CLK rise | EN | enable synchroniser |
| ena_fall | CLK fall | EN | ENA retimed, resets the rising-edge registers |
| count0..count2, wait_done | CLK rise | ena_fall | eight-period enable wait |
| wait_fall | CLK fall | ENA | wait_done retimed for the rising-edge gate |
| flag | CLK fall | ENA | start-up flag, set by the first DEC low after the wait |
| tog_fall | gclk_fall | ENA | pump toggle on the CLK fall |
| tog_rise | gclk_rise | ena_fall | second pump toggle of the start-up burst, on the CLK rise |

## Pulse skipping and the start-up burst

Two dlclkp_1 clock gates drive the toggle flip-flops. The falling-edge gate is clocked by inverted CLK with DEC AND wait_done as its enable, so its latch follows DEC while CLK is high and passes the CLK fall when DEC is high. DEC is taken straight from the comparator's latch here, because a registered decision would reach the gate one edge late and make the pump fire twice. The rising-edge gate is clocked by CLK with DEC AND wait_fall AND NOT flag as its enable, so during the burst it passes the next CLK rise as well. PHA is the XOR of the two toggle bits and PHB its complement, both ANDed with ENA.

| Decision at a CLK fall | Toggles in that period |
|---|---|
| any, ENA low or within the wait | none |
| DEC high, flag clear (burst) | two, at the CLK fall and the following CLK rise |
| DEC low, after the wait | none, and the flag is set |
| DEC high, flag set | one, at the CLK fall |

For example, a re-enable with VOUT still charged sees DEC low at its first decision after the wait, sets the flag at once and never bursts. With EN low, PHA and PHB are both low. PHB rises with ENA, which puts the doubler in its first state. That edge is not counted as a toggle, since PHA does not move, but the doubler can make one transfer on it at the start of the wait.

## Testbench

benches/phases.sp holds the phase generator alone, with CLK, EN and DEC from PWL sources through inv_2 with 200 ps edges, and the loads in the port table. DEC changes 8 ns after each CLK rise. The decision pattern is DEC high before ENA, low for six wait periods and high for the last two (which must be ignored), high twice (burst), low once (flag), then 1, 0, 0, 1, 1, 0, 1, 1. EN then falls for about 1.5 periods and rises again, DEC stays high through the second wait and the burst's first decision, and the pattern ends with a low decision. The bench counts PHA edges while ENA is high in a window around each CLK fall and compares them with the expected count. It also flags any window in which PHA or PHB is above 20% of VDD while disabled, or PHA and PHB sit at the same level while running. sequence_errors is the number of windows that break a rule.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wait_periods | 8 | 8 | 8 |
| sequence_errors | 0 | 0 | 0 |

In scratch runs at tt the check caught two planted faults. With the flag left out of the rising-edge gate, five windows after the flag read two toggles for one. With the wait ending one period early, wait_periods read 7 and the last wait decision of each enable read two toggles for none.

Nets that a bench may probe, under the instance (for example v(xdut.xphasegen.wait_done) in a whole-macro bench), are clk_buf, clk_n, clk_gap, clk_late, ena_q, ena_fall, count0..count2, wait_done, wait_fall, flag, gate_fall, gate_rise, gclk_fall, gclk_rise, tog_fall and tog_rise.
