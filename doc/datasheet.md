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

The figures hold at the typical-trim code (10), with 0 to 50 uA on VOUT and only the on-chip output capacitor. The corners are tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). Typ is the tt figure, and min and max are the least and greatest of the three corners.

Every figure names its view and its run:
- View X is transistors in ngspice, with the core (comparator, offset loop and bias) simulated from its drawn and extracted layout and every other block that the bench holds (doubler, divider, phase generator) from its schematic with estimated wire loads. The regulate, start-up and re-enable benches hold the whole macro. View S is the schematic alone, and view E the extracted core alone.
- Run CI is the whole sign-off, `signoff run signoff/sugar_lift.toml`, on a fresh clone of commit 2fc0081, and for view E `signoff run signoff/core.toml` in the same CI run. Run C is `make curves` on commit 1d94180, which simulates the same design, and run C2 its extra-capacitance group on commit 10ccbed, which adds only the two decks of that group (doc/curves.md lists the commands).

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | View | Run |
|---|---|---|---|---|---|---|---|---|
| Output voltage | 5 uA | 2.791 | 2.798 | 2.804 | 2.75 to 2.85 | V | X | CI |
| Output voltage | 50 uA | 2.784 | 2.793 | 2.799 | 2.75 to 2.85 | V | X | CI |
| Output ripple, peak to peak | 5 uA | 7.1 | 13.1 | 18.9 | at most 35 | mV | X | CI |
| Output ripple, peak to peak | 50 uA | 10.6 | 17.0 | 25.9 | at most 35 | mV | X | CI |
| Decisions that pump | 50 uA | 23 | 29 | 50 | 1 to 90 | % | X | CI |
| Start-up to 2% of final, from EN | 50 uA, VOUT from 0 V | 2.34 | 3.09 | 4.24 | at most 5 | us | X | CI |
| Re-enable overshoot | 5 uA | 0.0 | 4.0 | 12.6 | at most 50 | mV | X | CI |
| Re-enable overshoot | 50 uA | 0.0 | 0.0 | 9.6 | at most 50 | mV | X | CI |
| Supply current | no load, tt | | **56.9 (unmet)** | | at most 45 | uA | X | CI |
| Supply current | 50 uA | 174.1 | 174.1 | 187.8 | | uA | X | C |
| Efficiency (stretch) | 50 uA, tt | | **44.5 (unmet)** | | at least 65 | % | X | CI |
| Output voltage from enable, code 8 | 25 uA, tt | | 2.832 | | 2.75 to 2.85 | V | X | CI |
| Error after the production trim | 25 uA, tt | | 4.7 | | at most 20 | mV | X | CI |
| Trim step, two codes | ideal comparator | 35.9 | | 36.2 | 30 to 42 | mV | S | CI |
| Comparator offset after cancellation, sigma | tt, 30 seeds, at TAP | | **2.00 (unmet)** | | at most 1.5 | mV | X | CI |
| Comparator input-referred noise, .noise estimate | tracking phase | 0.22 | 0.26 | 0.31 | at most 0.8 | mV rms | E | CI |
| Kickback at TAP, peak | | 0.33 | 0.41 | 0.60 | at most 5 | mV | X | CI |

The three unmet rows stand on the open list of the sign-off with their attempts. The output also meets the stretch row of ±25 mV (2.784 to 2.804 V) at both loads and every corner. The offset's mean over the 30 seeds is +2.65 mV at TAP, which the trim takes out, and its sigma of 2.00 mV at TAP is about 4.7 mV at VOUT before trim. The noise estimate leaves out the hold capacitors' kT/C and the input noise sampled in the offset phase, which ngspice's .noise cannot see, and with both added it is 0.46, 0.51 and 0.56 mV (ss_cold, tt, ff_hot). Because the transient runs are noiseless, the ripple figures do not hold the decision noise either. At ff_hot, 0.56 mV rms at TAP is 1.31 mV rms at VOUT, which spreads the trip level by about ±3.9 mV (±3 sigma) on top of the transient ripple.

## Curves

The curves come from run C, on the same view X as the table, and its figures at 5 and 50 uA and its start-up times equal those of run CI. The figures behind every curve are in doc/curves.md, which `make plots` writes.

The mean output falls by 5 to 6 mV from 5 to 50 uA at every corner (2.7985 to 2.7927 V at tt), about 0.13 mV/uA, because the comparator decides once a period and VOUT droops further between decisions at a higher load.

![Mean VOUT against load](vout_load.png)

The ripple is largest at ff_hot (18.9 to 25.9 mV), where the higher supply gives each transfer the largest step, and smallest at ss_cold (6.7 to 10.6 mV). The regulate bench reads it over two pump intervals up to 10 uA, six at 20 and 35 uA and twelve at 50 uA, so a light-load figure rests on few transfers and the curve is not smooth (14.5 mV at 35 uA against 16.4 mV at 20 uA, tt).

![Ripple against load](ripple_load.png)

The supply current at 50 uA is 174.1, 174.8 and 187.8 uA (tt, ss_cold, ff_hot). The efficiency rises with the load, from 8.4 to 14.4% at 5 uA to 37.6 to 49.2% at 50 uA, because the 57 uA that the macro takes with no load is most of the supply current at light load.

![Efficiency against load](efficiency_load.png)

After EN rises, VOUT stays at 0 V through the synchroniser and the eight-period wait, and the first transfer comes 0.49 us after EN at every corner. The burst then ends at 2.69, 2.64 and 2.71 V (tt, ss_cold, ff_hot), 90 to 130 mV below the final level, which is the knee of each curve, and VOUT finishes its rise with at most one transfer a period. The burst's end and first transfer were read from the PHA edges of the same records (see the note Start-up: the burst ends below the trip point).

![Start-up from enable at 50 uA](startup.png)

The offset bench's 30 fixed seeds at tt spread from -0.73 to +7.23 mV at TAP, about a mean of +2.65 mV, with a sigma of 2.00 mV against the specification's 1.5 mV. At VOUT the sigma is about 4.7 mV, which the trim takes out together with the mean.

![Comparator offset over the 30 seeds](offset_histogram.png)

The trim error distribution over the model's mismatch samples is not drawn yet, because the model's trim yield run has not been made.

## Trim

VOUT is trimmed once at test, at 1.80 V, 27 C and 25 uA:

1. Set code 8 and measure the mean of VOUT.
2. Take the error as the measured value less 2.80 V, round it to whole steps of 18 mV (halves away from zero), and add that number of steps to 8. Clamp the code to 0..15.
3. Apply the code, measure again, and pass the part when VOUT lies within ±20 mV of 2.80 V.

For example, the nominal part of view X reads 2.828 V at code 8. That is +28 mV, or 1.55 steps, which rounds to 2, so the code is 10, and at code 10 the part reads 2.7953 V, 4.7 mV from the target (the trim bench, run CI). The procedure is a Tcl script (trim/procedure.tcl) that runs against ngspice, as here, or against the real-number model.

The yield of the procedure comes from running it over the model's mismatch samples. Those samples do not exist yet, so no yield is stated here. With steps of 18 mV, the rounding alone leaves at most ±9 mV, and the rest of the ±20 mV window is for the spread of the steps and of the measurement.

## Start-up and enable

The enable is asynchronous. EN passes a two-flip-flop synchroniser clocked by CLK, so the internal enable (ENA) rises just after the second CLK rise that sees EN high, and falls at once when EN falls.

1. When ENA rises, the comparator's bias and offset loop start, and the pump waits eight clock periods (400 ns). The decisions taken in the wait are ignored, because the comparator has not settled.
2. From the ninth period, each decision that reads VOUT low starts a burst period, in which the doubler toggles on both the CLK fall and the next CLK rise.
3. The first decision that reads VOUT high sets the start-up flag, which ends the burst for good. From then on the macro skips pulses, one transfer for each low decision.

In run CI, VOUT reaches 2% of its final value 2.34 to 4.24 us after EN rises at 50 uA. A re-enable with VOUT still above its trip point reads high at its first decision after the wait, sets the flag at once and never bursts. At 50 uA, VOUT droops about 115 mV over 1.1 us with EN low and the wait, so a short burst runs before the flag is set. The largest overshoot of the re-enable bench was 12.6 mV (ff_hot, 5 uA, run CI).

With EN low, the pump stops with PHA and PHB low, and the comparator's decision and its hold capacitors are cleared, so nothing of the last enable carries over. The divider string stays connected to VOUT, because cutting it would overstress its devices, so VOUT discharges through it at 2.0 uA (divider_ua of the divider bench at tt, run CI), about 2.8 mV/us on the on-chip capacitor with no other load. The disabled supply current is not a row of the sign-off. A scratch deck of the extracted core and the phase generator at tt measured 12.8 uA in the core while the clock runs and 10 nA once the clock stops low (see the note Core: hold capacitors' common mode after enable), so CLK should be stopped while the macro is disabled.

## Power

At tt the macro draws 56.9 uA with no load (run CI), against 45 uA in the specification. The drawn core takes 38.1 uA of it in the osloop bench (26.2 uA in its static tails and bias and 7.6 uA switching its extracted wiring), and the phase generator drew about 16 uA in a scratch deck of its own in regulation (doc/phasegen.md, Supply current and simulation cost). An ideal doubler would draw exactly twice the load current. The efficiency at 50 uA is 44.5% at tt, against a stretch goal of 65%, and falls at light load, where the fixed current of the comparator and the phase generator dominates (see the efficiency curve).

## Area

The drawn core measures 43.92 um by 331.49 um, 14 559 um², from the bounding box of build/core.gds that `make layout` draws (and core.area_um2 in `signoff run signoff/core.toml`). The doubler, the divider and the phase generator are not drawn yet, so the macro's area is not known. The output capacitor will dominate it, since its twenty stacked pairs of 94 um by 94 um MIM plates alone cover about 0.18 mm², and the two flying capacitors about 0.012 mm² more (plate areas of the schematic, not a drawn figure).

## Integration notes

**Reference.** VREF reaches only the gates of the comparator's input pair, through its input switches, so it draws no DC current, only the switches' charge at the phase edges. Every bench feeds it from an ideal 1.20 V source through 5 kOhm. A noisier or higher-impedance reference moves the trip point directly, since VOUT is 2.33 times the tap voltage.

**Clock.** CLK must be 20 MHz with a 50% duty cycle. The offset phase, the tracking ramp and the latch phase are all timed from the two edges, and the benches drive CLK from a kit inv_4 with 200 ps edges at its input. A clock that stops high or low simply stops the regulation.

**Supply.** The benches feed VDD from an ideal source, so the macro's demand on the supply network is not characterised. Each transfer draws about twice its output charge from VDD plus about 2 pC of overhead, about 20 pC at tt (charge_pc 9.16 pC and overhead_pc 1.97 pC of the pump bench, run CI), at a CLK edge. Local decoupling should hold the resulting dip well below the supply's margin. For example, 2 nF next to the macro keeps a 20 pC draw to about 10 mV.

**VOUT loading.** VOUT is characterised from 0 to 50 uA of DC load on the on-chip 707 pF alone, and every row above holds there. Extra capacitance on VOUT lowers the ripple and slows the start-up. With 1 nF more at 50 uA (run C2, `make curves GROUPS=cextra` on commit 10ccbed, view X), the ripple falls to 9.3, 6.1 and 13.2 mV (tt, ss_cold, ff_hot) from 17.0, 10.6 and 25.9 mV, and the mean moves by less than 4 mV. The start-up from enable grows to 5.56, 7.99 and 4.44 us from 3.09, 4.24 and 2.34 us, so with 1 nF more the 5 us of the specification no longer holds at tt and ss_cold. The ripple falls to 0.51 to 0.57 of its value and the start-up grows 1.8 to 1.9 times, both by less than the ratio of the capacitances (1707 pF to 707 pF, 2.41).

![Start-up with 1 nF more on VOUT](startup_cextra.png)

Load steps were not simulated.
