# Core: bench analysis in ngspice loops

The first osloop and kickback benches walked every time point in a nutmeg while loop and indexed the waveforms sample by sample, which cost tens of seconds of CPU on top of the transient. The benches now write a short record (wrdata) of the nodes that a figure needs, and the figures are taken from it in Tcl (measure/settle.tcl for the settling margin, measure/comparator.tcl for the offset and the kickback), where the measures have their own tests in tests/. With a 0.7 ns time step, which moves the settling margin by about 0.05 ns against 0.5 ns, osloop takes under a minute of CPU at tt (2 min 45 s for the first cut, whose circuit was also larger).

Shown by `signoff sim signoff/sugar_lift.toml osloop --corner tt`.
