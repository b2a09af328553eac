# Regulate bench: the preset drooped into a start-up burst at full load

The regulate deck preset VOUT to 2.81 V, 10 mV above the target. That held only at light load. At 50 uA the output droops about 73 mV/us (52 uA into about 712 pF) for the 470 ns between EN and the first valid decision, which is the two-stage synchroniser and the eight-period wait. At tt the first valid decision found VOUT at 2.768 V, read low, and started the start-up burst (three toggles 25 ns apart), and at ff_hot the same burst carried VOUT to 2.837 V before the window (Design review, item V4, a run that was not repeated here). The regulate figures then began from a burst, not from regulation.

The preset now allows for that droop. The deck computes the start level so that VOUT is 3 mV above the 2.800 V trip point at the first valid decision, taking the droop on the low-capacitance output (640 pF), so that a corner with more capacitance only starts a little higher. The margin covers the trip point's wander at tt, which runs from 2.7985 to 2.8002 V with the comparator's history. Each code above 8 lowers the start by 18 mV with the trip point, so the trim procedure's runs at other codes start where they should too. The pump's floating nodes start where a running pump leaves them (see the note Regulate window: the first toggle after enable).

At tt and 50 uA the first valid decision now finds VOUT at 2.808 V and reads high, the first toggle follows two periods later, and no burst runs. The reenable bench uses the same start state with VOUT at 2.80 V, and runs at the load that the sign-off sets, so a re-enable at 50 uA, which does droop into a burst, is covered too.

Shown by `signoff sim signoff/sugar_lift.toml regulate --corner tt --at iload=50u,5u` on the old deck and `signoff sim signoff/sugar_lift.toml regulate --corner tt --at iload=50u` on the new one, with the decision levels read from the records.

## The preset on the drawn core

With the drawn core the preset missed again, the other way round. The preset had assumed that the part trips at 2.803 V at code 8 and 18 mV lower for each higher code, but the drawn core trips about 27 mV high at code 8, and at the new typical-trim code of 10 it trips between about 2.775 and 2.795 V. So at 5 uA and at no load the first valid decisions read low, a short burst ran, the four toggles that the run allows were spent on it, and the window held no interval (tt and ss_cold at 5 uA, tt at no load, in `signoff run signoff/sugar_lift.toml`). The preset now aims at 2.795 V at the typical-trim code, the run allows six extra toggles from 20 uA up for the trim procedure's untrimmed first run, and the fallback stop allows a trip point up to 25 mV under the preset. Every regulate point then measured in the CI run.
