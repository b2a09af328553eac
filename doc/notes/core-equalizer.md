# Core: equalizer only after the latch phase

The plan keeps an equalization switch between the latch nodes on whenever PHL is low, tracking included. A switch strong enough to reset the nodes quickly sets the tracking gain through its own conductance, which swings with the corner (review item S4), and a weak one only slows the nodes. The diode loads set the gain alone, and the equalizer is on only from the fall of PHL until PHL delayed by four delay cells falls, about 1.5 ns that end near the rise of PHOS. The same delayed PHL ends the drain isolation and starts the write of the set-reset latch, so no delay chain is added. Without the equalizer the loop spent half of the offset phase undoing the swing of the last decision.

Shown by `signoff sim signoff/sugar_lift.toml osloop --corner tt`.
