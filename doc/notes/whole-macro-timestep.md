# Whole macro: loose truncation error changed the decisions

To shorten the whole-macro runs we tried `.option trtol=20` (and separately `reltol=3e-3`). Both halved the Newton iterations, but with trtol=20 the macro at tt and 50 uA regulated at 2.917 V with 135 mV of ripple instead of 2.800 V and 17.7 mV, so the comparator's decisions depend on resolving its fast internal edges. The benches keep ngspice's default tolerances and a 1 ns print step, and use KLU, which gave identical figures on the phase generator's bench and cut the matrix factor time of the whole macro by two thirds.

Shown by two scratch copies of the regulate deck at tt and 50 uA, identical but for `.option klu` against `.option klu trtol=20`.
