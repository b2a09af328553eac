# Regulate window: the first toggle after enable

The first regulate runs at 5 uA read a mean of 2.808 V and 26.8 mV of ripple at tt, although later toggles stepped VOUT by 12 mV. The first toggle after enable stepped VOUT by 22 mV, and the window started on it, because both decision values had already been seen during the enable wait. The first toggle steps VOUT by about 22 mV at every corner (6 mV for the later toggles at ss_cold, 13 mV at tt), and we have not yet found where in the pump the extra charge comes from. The window now looks for both decision values only after the first toggle, and the run length allows for the droop that follows the first toggle's larger step. The first sizing, four and a half intervals in all, was too short at ss_cold, where the interval after the first toggle is five usual ones. The preset output also moved from 2.80 V to 2.81 V: at 2.80 V the first valid decision often read low, and the start-up burst then lifted VOUT by about 25 mV, which at light load took several microseconds to droop away.

Shown by `signoff sim signoff/sugar_lift.toml regulate --corner tt --at iload=5u`, with the toggle times read from its record.
