# Core: slow bias start after ENA

Every mirror unit was W 2, L 2, so VBN carried about 0.7 pF of gates and was charged by the 1.2 uA bias current alone. VBN needed about 100 ns to come up, the hold capacitors stayed near VDD for two more periods, and decisions in that time were off by about 4 mV. An offset search that used them read 3.7 mV on a circuit whose settled trip point was -0.3 mV. The units are now W 1, L 1 and VBN settles within two periods of ENA, well inside the eight-period enable wait.

Shown by `signoff sim signoff/sugar_lift.toml offset --corner tt --samples 0` (tap, DEC and hold nodes written out per decision).
