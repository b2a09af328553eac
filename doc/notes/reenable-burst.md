# Re-enable: the burst's rising-edge toggles outrun the decisions

With the pump's nodes started where a running pump leaves them, the reenable bench at tt and 5 uA reads 33.5 mV of overshoot, against 18.7 mV with the old start state. The limit is 50 mV, so the row still holds, but the figure grew for a reason worth knowing.

After 1.1 us with EN low and the enable wait, VOUT has drooped to 2.785 V, so the first valid decision reads low and the burst runs. The burst toggles on both clock edges. The toggle at CLK rise starts its transfer at the same time as the comparator's tracking phase, and at tt the latch fires (about 4.5 ns later) while VOUT is still rising. In the record the decision after the second toggle reads low with VOUT at 2.808 V 10 ns after the edge, so two more toggles follow and VOUT peaks at 2.833 V. At ff_hot the transfer finishes before the latch fires, only two toggles run and the overshoot is 18.4 mV. The old start state hid this, because its first toggle carried about 10 mV more and the second decision already read high.

| Corner | 5 uA | 50 uA |
|---|---|---|
| tt | 33.5 mV | 7.0 mV |
| ss_cold | 11.8 mV | 0 (peak 2.7933 V) |
| ff_hot | 18.4 mV | 11.1 mV |

At 50 uA the burst starts from about 2.685 V and ends below the trip point, and the peak within the run is the top of the regulated ripple. At ss_cold and 50 uA the output regulates just under 2.80 V (trip point near 2.790 V about 2 us after enable), so the run read -6.7 mV, and the bench now reports zero overshoot and prints the peak beside it. A longer tracking delay would let the latch see the finished transfer, which would cut the tt figure.

Shown by `signoff sim signoff/sugar_lift.toml reenable --corner tt,ss_cold --at iload=5u,50u` and the same at ff_hot, on the bench with its burst record, with the decision levels read from the records.
