# Core: hold capacitors' common mode after enable

With the hold capacitors equalized while ENA was low (core-enable-low-current.md), the common-mode row read 586 / 308 / 588 ns after ENA at tt / ss_cold / ff_hot against 400 ns. Two things added up.

The equalized capacitors followed their aux outputs to VDD while ENA was low, because the load switch held the common-mode midpoint, and through the resistors the outputs, at VDD. After ENA the bias takes about 60 ns to come up, and then only the aux tail and the common-mode sink (9.6 uA at tt) pull the outputs and both capacitors down, and only while PHOS is high. Sampled once a period, the common mode came within 10 mV of its level about 225 ns after ENA at tt and 175 ns at ff_hot.

The rest of the figure was a ripple inside every offset phase. At the end of each latch phase the input drains return from the keepers' level (about 1.04 V at tt) to the tracking level (1.32 V). The aux pair's tail node follows them, and the charge for its capacitance comes out of the aux outputs and, through the hold switches, out of the hold capacitors. Their common mode dipped by 10 mV at tt and 12 mV at ff_hot a few ns into every offset phase and came back through the common-mode feedback by the end of it. The bench takes every sample after ENA, so wherever the dip reached the 10 mV band the figure became the last period of the record.

The capacitors are now cleared to VSS while ENA is low, and a PMOS switch (4 um by 0.15 um, gate on ENAB) in the common source of the aux loads takes the place of the switch that pulled the midpoint to VDD. With ENA low nothing can pull the outputs up, so the clear draws no DC current although the hold switches still follow PHOS. After ENA the loads start with their gates near VSS and lift the outputs and the capacitors to a little below their level before the bias is up, and the tail only has to finish the last 0.1 to 0.2 V. The common mode now comes from below.

| enable_settle_ns | tt | ss_cold | ff_hot |
|---|---|---|---|
| equalized, midpoint pulled to VDD | 586 | 308 | 588 |
| cleared to VSS, load sources cut | 188 | 245 | 141 |

The first row is from the sign-off run, the second from `signoff sim signoff/sugar_lift.toml cmloop --corner CORNER`. The waveforms behind the analysis are from a scratch copy of the cmloop bench that also writes the common mode of the hold capacitors, of the aux outputs and of the input drains, and the aux tail node. A first try with a 4 um by 0.5 um switch dropped about 20 mV and left the common mode at 1.276 V at tt. With 0.15 um it settles at 1.297 V, where it was before.

## Current with EN low

We measured the core's current with EN low in a scratch deck made from the cmloop run folder at tt (extracted core and phase generator, EN held low, four clock periods and then CLK held low, average VDD current of the core over 50 to 160 ns and over 900 to 1200 ns). The same deck was run on both cores.

| Core current, EN low, tt | Clock running | Clock stopped, CLK low |
|---|---|---|
| equalized, midpoint pulled to VDD | 13.14 uA | 0.0051 uA |
| cleared to VSS, load sources cut | 12.84 uA | 0.0102 uA |

No DC path comes back, but the leakage with the clock stopped doubles. Splitting the core's supply by branch in the same deck (with the first, 4 um by 0.5 um switch) shows the extra current in the latch-node loads (8.8 nA before, 12.8 nA after), which feed the input drains, now 15 mV lower (1.705 V against 1.720 V). With the hold capacitors at VSS the gates of the LVT correction pair are at VSS too and its tail node sits at 0.06 V instead of 1.49 V, so we tried a PMOS that lifts that node to VDD while ENA is low. The stopped current stayed at 0.0101 uA in that try, so the path is not found yet and the PMOS was not kept.

## Kickback

The kickback bench reads 0.41 mV at tt against 2.02 mV for the core before this change, both from `signoff sim signoff/sugar_lift.toml kickback --corner tt` in the same session. Before, the largest deviation was a step of about 1.5 mV on TAP at the start of each tracking phase, and that step is gone. We have not found why, so the kickback row should be read at every corner before the lower figure is relied on.

## Trip point

The nominal drawn core, without mismatch, trips at +3.61 mV against +2.92 mV before this change (`signoff sim signoff/sugar_lift.toml offset --corner tt --samples 0`, both in the same session). The regulate run at tt and 50 uA moves with it, to a mean of 2.7959 V from 2.7906 V, with 16.5 mV of ripple against 14.4 mV and 29.3% of decisions pumping against 28.6% (`signoff sim signoff/sugar_lift.toml regulate --corner tt --at iload=50u`). The common mode of the hold capacitors sits where it did, so the shift is more likely the changed wiring round the clear switches and the new load-source net, which we have not checked net by net. On the first three mismatch seeds (`signoff sim signoff/sugar_lift.toml offset --corner tt --samples 3`) the core before this change read out of range, 2.19 and 3.46 mV, and the present one out of range, out of range and 0.81 mV. The extraction numbers the devices anew when one is added or removed, so a seed need not draw the same mismatch on both netlists (not checked), and three samples say nothing about the sigma.
