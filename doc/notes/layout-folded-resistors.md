# Layout: folded poly lines

The frozen core has three poly lines of 300 to 320 um (the common-mode resistors and the delay line into the delayed latch phase) beside the eight 120 um bias resistors, so the script folds every line longer than 40 um into an even number of segments with the generator's snake option. Three things went wrong on the way:

- The generator draws a folded line without mcon or metal1 on its ends, so the first try left every folded resistor open. The script now paints the contacts of a straight line (mcon inset into each poly contact, metal1 over it) in the top cell when the resistor is placed.
- Magic saves a cell that lies on the lambda grid without a magscale line, in lambda, and the reader took those numbers as internal units. The folded cells came out at half size, the rows above them overlapped, and PHL was shorted to VSS. The reader now scales by the file's magscale.
- LVS compares resistor lengths within 1%. A folded line extracts about 3.4 um short of its drawn length with 4 segments and about 2.9 um with 8, so the segments are drawn that much longer. The extracted lengths are now 120 um for the bias resistors and 299.6 um and 319.6 um for the 300 um and 320 um lines.

Shown by `signoff extract signoff/core.toml core` and `signoff run signoff/core.toml --only drc`.
