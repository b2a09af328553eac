# Core: kickback from the latch through the input pair

With the input drains on the latch nodes, the low latch node pulled one input device into triode and dragged the common source node down by about 0.2 V, which reached TAP through the input gate. TAP moved 4 mV when PHL rose and 6 mV when it fell, 12 mV at ff_hot against a limit of 5 mV. The input drains now leave the latch nodes through LVT PMOS switches for the whole latch phase and 1.5 ns after it (the delayed PHL), and keepers hold them up meanwhile (now switched LVT diodes that keep them near their tracking level), so the input pair stays saturated and its source node does not move. The kick fell to 0.53 mV at tt, 0.66 mV at ss_cold and 0.37 mV at ff_hot. The switches are LVT and 4 um wide because regular PMOS, or narrower ones, dropped too much of the 0.95 V latch-node level at ss_cold.

Shown by `signoff sim signoff/sugar_lift.toml kickback --corner ff_hot`.
