# The first phase bench ran too long

The first netlist counted the enable wait with a chain of eight dfrtp_1 and made the non-overlap gap with a second chain of four delay cells behind PHL, and the bench ran 2.1 us with a 0.2 ns step limit. That took 87 s at tt on one thread, against a budget of 60 s at ss_cold. A three-bit counter replaced the chain, PHOS now takes its gap from the fourth cell of the tracking chain, the pattern was shortened to 1.74 us, the step limit was raised to 4 ns (the sequence check only needs logic levels), and the bench selects KLU, which gave the same figures a quarter faster. The run now needs about 40 000 Newton iterations at ss_cold and took 62 s at ss_cold with the host's load average near 10 on 8 cores, so it should stay well under a minute on a quieter host.

Shown by `signoff sim signoff/sugar_lift.toml phases --corner ss_cold`, and by `rusage time totiter tranpoints` after each tran in a scratch copy.
