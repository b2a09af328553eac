# The first toggle after reset forward-biased the well

After reset both phases are low, so the first toggle raises one plate while the other stays put. The well selector is gated by the opposite flying node, which does not fall on that edge, so it stays off until the rising node is a threshold above it, and the well, idling about 0.26 V below the flying nodes, lagged by 0.92 V at tt and 1.04 V at ss_cold. An edge selector now pulls the well up with each rising node, gated by a small capacitor on the driver's inverted input and an always-on clamp that restores it to the well within a few ns. The first version of that clamp was gated by the plate and never released at start-up, which held the well to a node that was being discharged into the empty output (0.76 V at tt). With the always-on clamp and 64 um selectors the largest forward bias is 369 mV at tt, 383 mV at ff_hot and 412 mV at ss_cold, all of it on the start-up part, so ss_cold still misses the 400 mV limit by 12 mV. In regulation it stays at 104 to 215 mV.

Shown by `signoff sim signoff/sugar_lift.toml pump --corner ss_cold`.
