# Supply charge beyond the ideal doubler

An ideal doubler draws exactly twice the delivered charge from VDD. The pump bench prints the excess per toggle as overhead_pc, taken with VOUT held at 2.80 V and the pump toggling every period. The edge selectors' capacitors were the largest single item, as the table shows for tt.

| Change at tt | overhead_pc |
|---|---|
| first cell | 2.07 pC |
| new decode, resistor recovery, well tie | 2.09 pC |
| edge selector capacitors removed (for reference only) | 1.53 pC |
| kick capacitors 1 pF to 0.5 pF | 2.04 pC |
| boost capacitors 2 pF to 1 pF | 2.03 pC |
| both, with the bottom-plate estimate redone (committed) | 1.97 pC |
| edge selectors and their capacitors halved (rejected) | 1.82 pC |

Halving the edge selectors raised the start-up forward bias to 335 to 359 mV, so they stay at 64 um with 0.3 pF. The rest of the overhead is the metal3 bottom plates (about 0.3 pC), the gate charge of the switches, the well and flying-node junctions, and the drivers' crossover current. The pump is idle between toggles at 0.2 uA (tt) to 1.9 uA (ff_hot). At 50 uA and tt the pump toggles about 5.7 million times a second, so the overhead costs about 11 uA of the macro's supply current. That is not enough to explain most of the difference between the measured 200 uA and the 104 uA of an ideal doubler.

Shown by a scratch held-output bench at tt (the held part of benches/pump.sp alone) and by `signoff sim signoff/sugar_lift.toml pump --corner tt`.
