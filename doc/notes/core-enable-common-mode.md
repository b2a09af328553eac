# Core: hold capacitors' common mode after enable

With the hold capacitors equalized while ENA was low (core-enable-low-current.md), the common-mode row read 586 / 308 / 588 ns after ENA at tt / ss_cold / ff_hot against 400 ns. Two things added up.

The equalized capacitors followed their aux outputs to VDD while ENA was low, because the load switch held the common-mode midpoint, and through the resistors the outputs, at VDD. After ENA the bias takes about 60 ns to come up, and then only the aux tail and the common-mode sink (9.6 uA at tt) pull the outputs and both capacitors down, and only while PHOS is high. Sampled once a period, the common mode came within 10 mV of its level about 225 ns after ENA at tt and 175 ns at ff_hot.

The rest of the figure was a ripple inside every offset phase. At the end of each latch phase the input drains return from the keepers' level (about 1.04 V at tt) to the tracking level (1.32 V). The aux pair's tail node follows them, and the charge for its capacitance comes out of the aux outputs and, through the hold switches, out of the hold capacitors. Their common mode dipped by 10 mV at tt and 12 mV at ff_hot a few ns into every offset phase and came back through the common-mode feedback by the end of it. The bench takes every sample after ENA, so wherever the dip reached the 10 mV band the figure became the last period of the record.

The capacitors are now cleared to VSS while ENA is low, and a PMOS switch (4 um by 0.5 um, gate on ENAB) in the common source of the aux loads takes the place of the switch that pulled the midpoint to VDD. With ENA low nothing can pull the outputs up, so the clear draws no DC current although the hold switches still follow PHOS. After ENA the loads start with their gates near VSS and lift the outputs and the capacitors to a little below their level before the bias is up, and the tail only has to finish the last 0.1 to 0.2 V. The common mode now comes from below.

| enable_settle_ns | tt | ss_cold | ff_hot |
|---|---|---|---|
| equalized, midpoint pulled to VDD | 586 | 308 | 588 |
| cleared to VSS, load sources cut | 193 | 281 | 145 |

The first row is from the sign-off run, the second from `signoff sim signoff/sugar_lift.toml cmloop --corner CORNER`. The waveforms behind the analysis are from a scratch copy of the cmloop bench that also writes the common mode of the hold capacitors, of the aux outputs and of the input drains, and the aux tail node. The level the common mode settles to is about 20 mV lower than before at tt (1.276 V against 1.297 V) from the drop across the new switch.

## Current with EN low

We measured the core's current with EN low in a scratch deck made from the cmloop run folder at tt (extracted core and phase generator, EN held low, four clock periods and then CLK held low, average VDD current of the core over 50 to 160 ns and over 900 to 1200 ns). The same deck was run on both cores.

| Core current, EN low, tt | Clock running | Clock stopped, CLK low |
|---|---|---|
| equalized, midpoint pulled to VDD | 13.14 uA | 0.0051 uA |
| cleared to VSS, load sources cut | 12.84 uA | 0.0100 uA |

No DC path comes back, but the leakage with the clock stopped doubles. With the hold capacitors at VSS the gates of the LVT correction pair are at VSS too, so the pair is off and its tail node sits at 0.06 V, and the pair leaks from the input drains (1.7 V) to it. Before, the gates were at VDD, the tail node rose to 1.49 V and only the standard-threshold tail devices leaked. A PMOS that lifts the correction tail node to VDD while ENA is low would take the pair's drain-source voltage away. It is not built yet.
