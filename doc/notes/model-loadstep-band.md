# Load step: a fixed noise band read a noisy peak as slow recovery

The load step's recovery is the time after a step until the output stays inside the band that it settles in, taken over the last 10 us of that load and widened for the decision noise. The widening was a fixed 2 mV, three sigma of the .noise figure alone (0.26 mV at TAP). Once the model took the noise with its sampled terms (0.51 mV at TAP, 1.2 mV rms at VOUT), one peak late in the 50 uA stretch lay outside that band, and the record read recovery_up_us = 23.7 against 0 before, although the output had settled within the first period (the first run of `make loadstep` with that noise, whose model files were those of fae1f22 except the band).

The widening is now three sigma of the parameter file's noise referred to VOUT at the code in use (3.5 mV at tt and code 10), and the same record reads 0 us both ways. The band's reading of the parameter file has its own tests.
