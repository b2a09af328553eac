# Plain ngspice stops at ss_cold on the delay cells

A scratch ngspice run with the ss section of the kit's library at -40 C stops before the transient with "Fatal: Dsub = -0.14 is negative" for the sky130_fd_pr__pfet_01v8_hvt inside dlygate4sd3_1. The sign-off tool's runs do not stop, because its start-up file sets ng_nomodcheck (with ngbehavior=hsa and num_threads=1). Scratch runs of the phase generator at ss_cold must use the same start-up file, for example through SPICE_USERINIT_DIR, or their results are missing rather than wrong.

Shown by `ngspice -b` on the run.sp that signoff writes for the phases bench at ss_cold, started outside signoff.
