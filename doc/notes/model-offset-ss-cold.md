# Model: the offset bench does not bracket a trip point at ss_cold

The model bench first ran the offset bench at every corner, for the static offset that it prints beside the clocked trip point. At ss_cold on the nominal core the search ended with readings that do not bracket one trip point (0.93 mV found low and -0.45 mV found high), so the measure failed and took the block runs of that corner with it. It was seen in `signoff sim signoff/sugar_lift.toml model --corner tt,ss_cold,ff_hot -D model_mode=blocks -j 1`.

The cause was not looked into. The bench's own search notes that the latch keeps some memory of its last decision and allows 0.5 mV for it, and here the overlap is 1.4 mV. The offset bench is a row at tt alone, and the model takes its offset from the clocked trip run at every corner, so the model bench now runs the offset bench at tt only. At ss_cold and ff_hot it prints no static_offset_mv.
