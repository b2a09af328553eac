# The first toggle after reset forward-biased the well

After reset both phases are low, and the first cell then held both plates low, so the first toggle raised one plate while the other stayed put. The well selector is gated by the opposite flying node, which did not fall on that edge, so the well lagged the rising node by 0.92 V at tt without help and still by 412 mV at ss_cold with the edge selector. The phase decode now keeps the plates complementary at all times: PLATEA is high only while PHA is high and PHB is low, so reset, the enable wait (PHB high) and any overlap of the phases leave PLATEB high, and every later edge moves both plates at once. The first toggle after the wait is an ordinary swap, and the largest forward bias on the start-up part, driven with the phase generator's sequence, is 289 mV at tt, 270 mV at ss_cold and 270 mV at ff_hot.

A side effect is that EN falling while PHA is high gives one last swap, which delivers one toggle's charge into VOUT. The first cell delivered a similar charge at the lone PHB edge when ENA rose.

Shown by `signoff sim signoff/sugar_lift.toml pump --corner ss_cold`.
