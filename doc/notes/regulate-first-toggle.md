# Regulate window: the first toggle after enable

The first regulate runs at 5 uA read a mean of 2.808 V and 26.8 mV of ripple at tt, although later toggles stepped VOUT by 12 mV. The first toggle after enable stepped VOUT by about 22 mV at every corner, and the window started on it, because both decision values had already been seen during the enable wait. The window now looks for both decision values only after the first toggle, so it opens on the second toggle at the earliest.

## Cause

The extra charge came from the bench, not from the pump. The deck preset only VOUT, and the operating point left every floating node of the doubler where its leakage paths put it. At tt that was FLYA and FLYB both at 2.246 V, WELL at 2.509 V, both transfer gates at 2.749 V and both kick nodes at VDD. A running pump with PLATEB high has FLYA at VDD, FLYB at VOUT, KICKB near 1.86 VDD and GATEB about 0.875 VDD below VOUT. With KICKB at VDD the charging switch of side A was off, so FLYA stayed 0.45 V above VDD through the enable wait, and the first rising plate lifted it to about 4.05 V instead of 3.6 V. That is roughly 5 pC more charge into about 712 pF.

The regulate and reenable benches now set those nodes with `.ic` from VDD and the preset output (benches/running.spice). The plate drivers need no help, because the phases are static while EN is low and the operating point puts PLATEB high and PLATEA low, as a running pump leaves them.

| Run at tt | First toggle | Later toggles |
|---|---|---|
| old deck, 5 uA | 22.0 mV | 12.0 to 12.3 mV |
| old deck, 50 uA (after a start-up burst) | 21.2 mV | 10.7 to 11.1 mV |
| running start state, 50 uA | 10.7 mV | 10.6 to 11.0 mV |

The step is VOUT 20 ns after each PHA edge less VOUT 2 ns before it, read from the records of `signoff sim signoff/sugar_lift.toml regulate --corner tt --at iload=50u,5u` on the old deck and `signoff sim signoff/sugar_lift.toml regulate --corner tt --at iload=50u --at tmax=1n,5n` on the new one. The window still excludes the first toggle, so that a preset that is wrong for some corner cannot move ripple_mv, pump_duty_pct or idd_ua. The tests feed a record whose first toggle is twice the others and check that every figure is unchanged.
