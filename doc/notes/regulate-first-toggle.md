# Regulate window: the first toggle after enable

The first regulate runs at 5 uA read a mean of 2.808 V and 26.8 mV of ripple at tt, although later toggles stepped VOUT by 12 mV. The first toggle after enable carries the charge that the reset state left on the flying capacitors and stepped VOUT by 22 mV, and the window started on it, because both decision values had already been seen during the enable wait. The window now looks for both decision values only after the first toggle, and the run length allows for that interval, which is about twice the usual one because the first toggle steps VOUT twice as far. The preset output also moved from 2.80 V to 2.81 V: at 2.80 V the first valid decision often read low, and the start-up burst then lifted VOUT by about 25 mV, which at light load took several microseconds to droop away.

Shown by `signoff sim signoff/sugar_lift.toml regulate --corner tt --at iload=5u`, with the toggle times read from its record.
