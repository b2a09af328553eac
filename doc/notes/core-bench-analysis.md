# Core: bench analysis in ngspice loops

The first osloop and kickback benches walked every time point in a nutmeg while loop and indexed the waveforms sample by sample, which cost tens of seconds of CPU on top of the transient. They now find each edge as the time spent on one side of half within a window around its expected position, and read levels as window averages, with whole-vector operations (vector ranges, mean and vecmax). Only a loop over the dozen edges remains.

With this and a 0.7 ns time step, which moves the settling margin by about 0.05 ns against 0.5 ns, osloop takes under a minute of CPU at tt (2 min 45 s for the first cut, whose circuit was also larger).

Shown by `signoff sim signoff/sugar_lift.toml osloop --corner tt`.
