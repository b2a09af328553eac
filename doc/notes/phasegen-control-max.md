# A control-language error voided every phase run

The first bench combined its four phase skews with `let skew = skew max abs(...)`. ngspice has no max operator, so it printed "Error: RHS ... invalid", and the sign-off tool treats any ngspice error line as a failed run, even though every other figure was printed. The skews are now gathered with compose and reduced with vecmax.

Shown by `signoff sim signoff/sugar_lift.toml phases --corner ss_cold`.
