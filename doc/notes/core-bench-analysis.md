# Core: bench analysis in ngspice loops

The first osloop and kickback benches walked every time point in a nutmeg while loop and indexed the waveforms sample by sample, which cost tens of seconds of CPU on top of the transient. They now find each edge as the time spent on one side of half within a window around its expected position, and read levels as window averages, with whole-vector operations (vector ranges, mean and vecmax). Only a loop over the dozen edges remains.

Shown by `signoff sim signoff/sugar_lift.toml osloop --corner tt` (CPU time before and after).
