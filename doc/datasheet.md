# sugar-lift datasheet

sugar-lift is a regulated charge-pump doubler, a hard macro for SKY130. It makes a trimmed 2.80 V rail for 3 V-class analog peripherals from the 1.62 to 1.98 V core supply, for loads up to 50 uA from -40 to 85 C. A cross-coupled doubler pumps charge from two 12 pF flying capacitors into an on-chip output capacitor of about 707 pF. Once every period of the 20 MHz clock, a track-and-latch comparator compares a divided copy of VOUT with the 1.20 V reference, and the doubler makes one transfer only when the output reads low (pulse skipping). The comparator cancels its own offset in an offset phase before every tracking phase, so the trim made once at test holds over supply and temperature.

## Block diagram

```
            VDD                                                VOUT (2.80 V, to 50 uA)
             |                                                   |
   PHA,PHB   v                                                   |
  +------->[ doubler: drivers, 2 x 12 pF Cfly, switches, 707 pF Cout ]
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

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | core supply, feeds the pump and every block |
| VSS | ground | 0 V | |
| VOUT | output | 2.80 V | regulated rail, 0 to 50 uA |
| VREF | input | 1.20 V | reference, a gate load only |
| CLK | input | 0/VDD, 20 MHz, 50% duty | decision and pump clock |
| EN | input | 0/VDD | enable, active high, asynchronous |
| TRIM0..TRIM3 | input | 0/VDD | trim code, static, TRIM0 the least significant bit |

TRIM selects one of 16 taps of the feedback divider directly. Each higher code lowers VOUT by one step of 18 mV, and code 8 is the nominal tap.

## Electrical characteristics

The figures hold at the typical-trim code (9), with 0 to 50 uA on VOUT and only the on-chip output capacitor. The corners are tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). Typ is the tt figure, and min and max are the least and greatest of the three corners.

Every figure names its view and its run:
- View X is transistors in ngspice, with the core (comparator, offset loop and bias) simulated from its drawn and extracted layout and every other block that the bench holds (doubler, divider, phase generator) from its schematic with estimated wire loads. The phase generator's logic is the OpenROAD flow's routed netlist of its RTL, with the flow's wire capacitances. The regulate, start-up and re-enable benches hold the whole macro. View S is the schematic alone, view E the extracted core alone, and view M the real-number model.
- Run CI is the whole sign-off, `signoff run signoff/sugar_lift.toml`, on a fresh clone of commit 070969b, and for view E `signoff run signoff/core.toml` in the same CI run. Run C is `make curves` on commit 0c99c20 (regulate, start-up and the group with 1 nF more on VOUT), and run Y is `make yield JOBS=6` through the model on commit 2235b5d. Both simulate the core as it was before 070969b changed its input stage and keepers, and neither was repeated since (see Curves and Trim). Run L is the steps of `make loadstep` (its block runs at tt and model/loadstep.tcl) on 070969b.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | View | Run |
|---|---|---|---|---|---|---|---|---|
| Output voltage | 5 uA | 2.791 | 2.794 | 2.796 | 2.75 to 2.85 | V | X | CI |
| Output voltage | 50 uA | 2.788 | 2.790 | 2.793 | 2.75 to 2.85 | V | X | CI |
| Output ripple, peak to peak | 5 uA | 7.1 | 13.0 | 18.8 | at most 35 | mV | X | CI |
| Output ripple, peak to peak | 50 uA | 8.3 | 14.7 | 20.9 | at most 35 | mV | X | CI |
| Decisions that pump | 50 uA | 22 | 28 | 46 | 1 to 90 | % | X | CI |
| Start-up to 2% of final, from EN | 50 uA, VOUT from 0 V | 2.04 | 2.64 | 3.81 | at most 5 | us | X | CI |
| Re-enable overshoot | 5 uA | 0.0 | 9.6 | 18.5 | at most 50 | mV | X | CI |
| Re-enable overshoot | 50 uA | 0.0 | 4.2 | 11.4 | at most 50 | mV | X | CI |
| Supply current | no load, tt | | **56.7 (unmet)** | | at most 45 | uA | X | CI |
| Supply current | 50 uA | 165.1 | 168.9 | 184.5 | | uA | X | CI |
| Efficiency (stretch) | 50 uA, tt | | **45.9 (unmet)** | | at least 65 | % | X | CI |
| Output voltage from enable, code 8 | 25 uA, tt | | 2.809 | | 2.75 to 2.85 | V | X | CI |
| Error after the production trim | 25 uA, tt | | 7.9 | | at most 20 | mV | X | CI |
| Trim step, two codes | ideal comparator | 35.9 | | 36.2 | 30 to 42 | mV | S | CI |
| Comparator offset after cancellation, sigma | tt, 30 seeds, at TAP | | **1.53 (unmet)** | | at most 1.5 | mV | X | CI |
| Comparator input-referred noise, .noise estimate | tracking phase | 0.24 | 0.28 | 0.33 | at most 0.8 | mV rms | E | CI |
| Kickback at TAP, peak deviation from the string's level | VOUT held at 2.83 V and at 2.74 V | 2.85 | 3.50 | 3.65 | at most 5 | mV | X | CI |
| TAP's mean less the string's level, regulating | 5 and 50 uA | -0.82 | -0.82, -0.50 | 0.16 | -5 to 5 | mV | X | CI |
| Model's mean output against the transistors | code 8, 25 uA, tt | | 1.2 | | at most 15 | mV | M | CI |

The three unmet rows stand on the open list of the sign-off with their attempts. The output also meets the stretch row of ±25 mV (2.788 to 2.796 V) at both loads and every corner. The offset's mean over the 30 seeds is +2.98 mV at TAP, which the trim takes out, and its sigma of 1.53 mV at TAP is about 3.6 mV at VOUT before trim. The noise estimate leaves out the hold capacitors' kT/C and the input noise sampled in the offset phase, which ngspice's .noise cannot see, and with both added it is 0.58, 0.63 and 0.67 mV (ss_cold, tt, ff_hot). Because the transient runs are noiseless, the ripple figures do not hold the decision noise either. At ff_hot, 0.67 mV rms at TAP is 1.56 mV rms at VOUT, which spreads the trip level by about ±4.7 mV (±3 sigma) on top of the transient ripple.

## Curves

The curves come from run C, on view X with the core as it was before the change of its input stage and keepers in 070969b, and were not run again since. At 5 and 50 uA the means of run CI differ from run C by up to 5.6 mV (lower at tt and ff_hot, higher at ss_cold), the ripple up to 4.3 mV lower, and start-up times 0.35 to 0.40 us shorter, so the curves show the shapes and not the figures of the table. The figures behind every curve are in doc/curves.md, which `make plots` writes.

The mean output falls by 2.7 to 3.7 mV from 5 to 50 uA at every corner in run CI (2.7936 to 2.7902 V at tt), about 0.08 mV/uA, because the comparator decides once a period and VOUT droops further between decisions at a higher load.

![Mean VOUT against load](vout_load.png)

The ripple is largest at ff_hot (19.1 to 24.5 mV), where the higher supply gives each transfer the largest step, and smallest at ss_cold (7.0 to 9.5 mV). The regulate bench reads it over two pump intervals up to 10 uA, six at 20 and 35 uA and twelve at 50 uA, so a light-load figure rests on few transfers and the curve is not smooth (14.6 mV at 35 uA against 16.8 mV at 20 uA, tt).

![Ripple against load](ripple_load.png)

The supply current at 50 uA is 171.8, 166.1 and 188.3 uA (tt, ss_cold, ff_hot). The efficiency rises with the load, from 8.3 to 14.7% at 5 uA to 37.5 to 51.7% at 50 uA, because the 57 uA that the macro takes with no load is most of the supply current at light load.

![Efficiency against load](efficiency_load.png)

After EN rises, VOUT stays at 0 V through the synchroniser and the eight-period wait, and the first transfer comes 0.49 us after EN at every corner. In the records of 1d94180 the burst ended at 2.69, 2.64 and 2.71 V (tt, ss_cold, ff_hot), 90 to 130 mV below the final level, which is the knee of each curve, and VOUT finishes its rise with at most one transfer a period. The burst's end and first transfer were read from the PHA edges of the records of `make curves` on 1d94180, with the hand-placed phase generator, and were not read again from run C, whose start-up times differ from those by at most 0.05 us (see the note Start-up: the burst ends below the trip point).

![Start-up from enable at 50 uA](startup.png)

The offset bench's 30 fixed seeds at tt (run CI) spread from +0.56 to +5.67 mV at TAP, about a mean of +2.98 mV, with a sigma of 1.53 mV against the specification's 1.5 mV. At VOUT the sigma is about 3.6 mV, which the trim takes out together with the mean. The histogram below is the offset bench's run of the same seeds on 2235b5d (`signoff sim signoff/sugar_lift.toml offset --corner tt -j 4`), on the core before 070969b, where the sigma was 1.87 mV, and was not drawn again.

![Comparator offset over the 30 seeds](offset_histogram.png)

Over the model's 1000 mismatch samples (run Y, on the core before 070969b), the production trim leaves every part within 11.6 mV of 2.80 V at tt, with a mean error of -0.97 mV and a sigma of 4.80 mV. Most of the spread is the rounding to whole 18 mV steps.

![Error after trim over 1000 model samples](trim_error.png)

## Trim

VOUT is trimmed once at test, at 1.80 V, 27 C and 25 uA:

1. Set code 8 and measure the mean of VOUT.
2. Take the error as the measured value less 2.80 V, round it to whole steps of 18 mV (halves away from zero), and add that number of steps to 8. Clamp the code to 0..15.
3. Apply the code, measure again, and pass the part when VOUT lies within ±20 mV of 2.80 V.

For example, the nominal part of view X reads 2.8103 V at code 8. That is +10.3 mV, or 0.57 steps, which rounds to 1, so the code is 9, and at code 9 the part reads 2.7921 V, 7.9 mV from the target (the trim bench, run CI). The procedure is a Tcl script (trim/procedure.tcl) that runs against ngspice, as here, or against the real-number model.

The yield was taken by running the procedure through the real-number model (view M, run Y) over 1000 fixed-seed mismatch samples, on the core before the change of 070969b, and has not been run on the present core, so it stands on the open list of the sign-off. Each draws a comparator offset from the offset bench's 30 seeds on the drawn core (sigma 1.87 mV at TAP) and a divider error from 30 mismatch samples of the divider bench (sigma 2.82 mV at VOUT), trims at tt and 25 uA, and then holds the code at every corner at 5 and 50 uA. All 1000 pass within ±20 mV after trim (codes 9, 10 and 11 for 103, 884 and 13 parts), and all 1000 stay within ±50 mV at tt (2.788 to 2.812 V), ss_cold (2.782 to 2.805 V) and ff_hot (2.792 to 2.815 V) with the code held. The model's yield holds only as far as the model holds, which agreed with the transistors within 3.6 mV at tt then and agrees within 1.2 mV on the present core (run CI), and the same mismatch is applied at every corner. The last step of run Y failed on an undefined variable of model/yield.tcl and was rerun alone (`tclsh model/yield.tcl build/yield 1000`) on 20ab2db, which fixes it, with the block runs of the first. With steps of 18 mV, the rounding alone leaves at most ±9 mV, and the rest of the ±20 mV window is for the spread of the steps and of the measurement.

## Start-up and enable

The enable is asynchronous. EN passes a two-flip-flop synchroniser clocked by CLK, so the internal enable (ENA) rises just after the second CLK rise that sees EN high, and falls at once when EN falls. EN low is the macro's only reset, so EN must be held low for at least two CLK periods after VDD and CLK are valid. A part powered up with EN high may skip the start-up burst and take longer to reach its level. The one register state found that could hold the pump off for good (the flag set with the wait held in reset) now leads into the enable wait, which the sequence bench shows by forcing it, and other power-up states were not simulated.

1. When ENA rises, the comparator's bias and offset loop start, and the pump waits eight clock periods (400 ns). The decisions taken in the wait are ignored, because the comparator has not settled.
2. From the ninth period, each decision that reads VOUT low starts a burst period, in which the doubler toggles on both the CLK fall and the next CLK rise.
3. The first decision that reads VOUT high sets the start-up flag, which ends the burst for good. From then on the macro skips pulses, one transfer for each low decision.

In run CI, VOUT reaches 2% of its final value 2.04 to 3.81 us after EN rises at 50 uA. A re-enable with VOUT still above its trip point reads high at its first decision after the wait, sets the flag at once and never bursts. At 50 uA, VOUT droops about 115 mV over 1.1 us with EN low and the wait, so a short burst runs before the flag is set. The largest overshoot of the re-enable bench was 18.5 mV (ff_hot, 5 uA, run CI).

With EN low, the pump stops with PHA and PHB low, and the comparator's decision and its hold capacitors are cleared, so nothing of the last enable carries over. The divider string stays connected to VOUT, because cutting it would overstress its devices, so VOUT discharges through it at 2.0 uA (divider_ua of the divider bench at tt, run CI), about 2.8 mV/us on the on-chip capacitor with no other load. The disabled supply current is not a row of the sign-off. A scratch deck of the extracted core (before 070969b) and the phase generator at tt measured 12.8 uA in the core while the clock runs and 10 nA once the clock stops low (see the note Core: hold capacitors' common mode after enable), so CLK should be stopped while the macro is disabled.

## Power

At tt the macro draws 56.7 uA with no load (run CI), against 45 uA in the specification. The drawn core takes 38.6 uA of it in the osloop bench (run CI), most of it in its static tails and bias and the rest switching its extracted wiring, and the phase generator drew about 16 uA in a scratch deck of its own in regulation (doc/phasegen.md, Supply current and simulation cost). An ideal doubler would draw exactly twice the load current. The efficiency at 50 uA is 45.9% at tt (run CI), against a stretch goal of 65%, and falls at light load, where the fixed current of the comparator and the phase generator dominates (see the efficiency curve).

## Area

The drawn core measures 13 937 um², from the bounding box of build/core.gds that `make layout` draws (and core.area_um2 in `signoff run signoff/core.toml`). The doubler, the divider and the phase generator are not drawn yet, so the macro's area is not known. The output capacitor will dominate it, since its twenty stacked pairs of 94 um by 94 um MIM plates alone cover about 0.18 mm², and the two flying capacitors about 0.012 mm² more (plate areas of the schematic, not a drawn figure).

## Integration notes

**Reference.** VREF reaches only the gates of the comparator's input pair, through its input switches, so it draws no DC current, only the switches' charge at the phase edges and the charge of the positive input gate's node (about 20 fF), which it takes back from TAP's level in every offset phase. Every bench feeds it from an ideal 1.20 V source through 5 kOhm. A noisier or higher-impedance reference moves the trip point directly, since VOUT is 2.33 times the tap voltage.

**Clock.** CLK must be 20 MHz with a 50% duty cycle. The offset phase, the tracking ramp and the latch phase are all timed from the two edges, and the benches drive CLK from a kit inv_4 with 200 ps edges at its input. A clock that stops high or low simply stops the regulation.

**Supply.** The benches feed VDD from an ideal source, so the macro's demand on the supply network is not characterised. Each transfer draws about twice its output charge from VDD plus about 2 pC of overhead, about 20 pC at tt (charge_pc 9.17 pC and overhead_pc 1.97 pC of the pump bench at tt, run CI), at a CLK edge. Local decoupling should hold the resulting dip well below the supply's margin. For example, 2 nF next to the macro keeps a 20 pC draw to about 10 mV.

**VOUT loading.** VOUT is characterised from 0 to 50 uA of DC load on the on-chip 707 pF alone, and every row above holds there. Extra capacitance on VOUT lowers the ripple and slows the start-up. With 1 nF more at 50 uA (run C, view X), the ripple falls to 11.2, 5.1 and 12.7 mV (tt, ss_cold, ff_hot) from 19.0, 8.9 and 24.5 mV, and the mean moves by less than 4 mV. The start-up from enable grows to 5.54, 7.87 and 4.44 us from 3.04, 4.19 and 2.39 us, so with 1 nF more the 5 us of the specification no longer holds at tt and ss_cold. The ripple falls to 0.52 to 0.59 of its value and the start-up grows 1.8 to 1.9 times, both by less than the ratio of the capacitances (1707 pF to 707 pF, 2.41).

![Start-up with 1 nF more on VOUT](startup_cextra.png)

**Load steps.** The transistor benches hold no load step, so the step from 5 to 50 uA and back was run through the model (view M, run L) at tt and code 9. The mean moves from 2.7952 V at 5 uA to 2.7913 V at 50 uA and back to 2.7948 V. The output dips 11.6 mV below its mean within 2 us of the rise and rises 10.0 mV above the 50 uA mean within 2 us of the fall, both about one transfer's step of 12.6 mV, and it never leaves the band that it settles in, widened by three sigma of the decision noise (4.3 mV). Pulse skipping has no loop filter to slew, so the first decision after the rise already pumps more often.
