# Core: supply current with EN low

With EN low the core drew about 20 uA at tt once the clock stopped with CLK low. The load switch pulls the common-mode node of the aux amplifier to VDD, each common-mode resistor then holds its aux output at VDD, the hold switches still follow PHOS, and the clear switches pulled the hold capacitors to VSS, so a DC path ran from VDD through a resistor, a hold switch and the zero resistor into each clear switch.

The two clear switches now short the hold capacitors to each other through a common midpoint, and no longer go to VSS. With ENA low both capacitors then follow their aux outputs to VDD, and no current flows. The equalized state keeps no differential memory of the last enable, and after ENA the hold switches bring both capacitors to the aux outputs through the zero resistors (about 11 kOhm into 0.3 pF, a time constant of 3.3 ns), well inside the eight-period enable wait.

| Core current, EN low, tt | Clock running | Clock stopped, CLK low |
|---|---|---|
| clear to VSS | 22.1 uA | 19.8 uA |
| equalized | 9.1 uA | 0.005 uA |

The current that remains with the clock running is switching in the core, whose clocked switches and kit cells the phase generator keeps driving while EN is low. These figures come from a scratch deck outside the project that holds the extracted core and the phase generator from the osloop run folder at tt, with EN held low and CLK running for 200 ns and then stopped (ngspice, average VDD current of the core over 50 to 160 ns and over 900 to 1200 ns).

The equalized state made the common-mode row fail after enable, and the capacitors are now cleared to VSS again with the aux load sources cut instead (core-enable-common-mode.md).
