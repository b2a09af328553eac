# Model: the static offset missed the tap's charge

The first model run took the comparator's offset from the offset bench on the nominal core (+2.69 mV at TAP) and read a mean output of 2.810 V at code 8 and 25 uA, where the function bench reads 2.832 V. The rest of the model agreed with the transistors. The step of one toggle was 12.3 mV on the free output of the pump run and about 12.1 mV in the function record, and the droop between toggles matched 723 pF to within 1%. The gap was in the trip point. In the function record the output at the latch instant that first reads low climbs from 2.822 V at 4.6 us to 2.828 V at 6.4 us, against 2.806 V from the static offset.

## Cause

The clocked core draws charge from TAP in every period, and on the divider that charge flows through the string's Thevenin resistance of about 340 kOhm. In a clocked run of the divider, the phase generator and the core with VOUT held at 2.845 V (model/decks/trip.sp), TAP settles about 12.0 mV below the string's own level of 0.42856 VOUT with a time constant near the string's 0.6 us. That is an average of about 35 nA, or 1.75 fC a period. The offset bench drives TAP through 30 kOhm, so it sees about a tenth of that shift, and the divider bench holds the string with no core on it.

| Time after EN | TAP less 0.42856 VOUT |
|---|---|
| 0.9 us | -9.40 mV |
| 1.9 us | -11.65 mV |
| 2.9 us | -11.98 mV |
| 4.9 us | -12.04 mV |

Read from the record of the trip deck at tt, run by hand through the sign-off's header and netlist of the model bench. The charge itself (input switches, latch kickback or the gates' own charge) was not split up.

## Fix

The model's offset is now the trip point of that clocked run, referred to TAP: the output falls 1 mV a period from 5.1 us after enable, and the trip is halfway between the last latch that finds it high and the first that finds it low. At tt that is 2.8301 V, an offset of +12.89 mV at TAP, and the model reads 2.8345 V against 2.8320 V on the transistors (error_mv 2.58), from `signoff sim signoff/sugar_lift.toml model --corner tt -j 1`. The offset bench's figure is printed beside it as static_offset_mv.

The shift is also the larger part of the open trip_offset item. The trim moves the code to 10 to correct it, and it holds at every corner only as far as the charge drawn from TAP scales with the string's current. The design itself was not changed here.

The charge itself was cut later, in the core's input stage and keepers (note Core: the charge that the clocked core drew from TAP).
