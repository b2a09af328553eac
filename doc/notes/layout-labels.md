# Layout: labels of inner nets

The labels of the probed inner nets were first written as the flattened schematic names (xcomp/L1). Magic's GDS reader drops a label with a slash, so those nets came out of the extraction unnamed, which a layout fault would turn into a bench that cannot find its node. The labels are now spelled as the flattened extraction spells the net (xcomp_L1, xloop_K1), and the extraction keeps them with LVS failing too: with the hold-plate fault applied to a copy, `signoff run signoff/core.toml` failed LVS while the noise bench still ran on the labelled nets.

Shown by a Magic extraction of build/core.gds (`extract all` and `ext2spice`) and by `signoff run signoff/core.toml` on the patched copy.
