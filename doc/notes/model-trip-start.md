# Model: the trip run missed a divider that had moved

The model bench's trip run held VOUT at a fixed 2.845 V and let it fall 40 mV, which assumed that the trip point lies near 2.83 V. With the planted divider fault (one tap segment ten times too long) the trip point moved to about 2.88 V, every latch of the ramp already read the output low, and the bench failed with "no latch after 5.1e-06 s finds the output low" instead of giving a figure (`signoff sim signoff/sugar_lift.toml model --corner tt -j 1` on a scratch copy of the project with the fault's patch applied).

The divider's block run now comes first (3 s), and the trip run starts 45 mV above the divider's own level at code 8 (VREF over the measured ratio), so a divider that has moved keeps the trip point inside the ramp. On the clean design that start is 2.8451 V, the old value within 0.1 mV. With the fault the bench then read a model mean of 2.8873 V against 2.8837 V on the transistors (error 3.6 mV), against 2.8345 and 2.8322 V without it, so the fault moves the model's figure by 53 mV and the model follows the transistors.
