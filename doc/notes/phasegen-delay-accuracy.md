# The delay chain's timing depends on reltol

At the default reltol of 1e-3 the eleven-cell tracking chain read 4.72 ns at tt, against 4.50 ns with reltol=1e-4 or with a 5 ps step limit, which agree. In the first full bench, reltol=3e-3 made it 2.71 ns, so a looser tolerance cannot be used to speed up the bench. The bench therefore measures the phase timing in a short 80 ns run at reltol=1e-4 and then runs the enable sequence at the default tolerance. Other benches that hold the phase generator run at the default and will see tracking about 5% long.

Shown by a scratch ngspice run of the phase generator alone for 80 ns at tt, with reltol 1e-3, 3e-4 and 1e-4 and with a 5 ps step limit.
