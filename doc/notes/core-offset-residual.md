# Core: offset after cancellation is still too large

The offset after cancellation is 2.3 mV sigma over 30 samples at tt, against 1.5 mV, with a mean of about 0.6 mV. On ten samples each, larger aux and latch pairs (4 um2 a side) left it unchanged, and keeping the input pair, the correction pair and the diodes on the latch nodes for the first 0.4 ns of PHL made it worse, so the dominant term is not found yet. The likeliest one is the mismatch of the cross-coupled LVT PMOS (2 um2 a side). The loop nulls it together with everything else in the offset phase, but once PHL cuts the diodes and isolates the drains it acts in full on the latch, divided by a tracking gain that has reached only about 60% of its final value after 4.5 ns of tracking. Letting the latch's own decisions trim the hold capacitors during the offset phase would bring the latch inside the loop. This is open.

Shown by `signoff sim signoff/sugar_lift.toml offset --corner tt --samples 30`.
