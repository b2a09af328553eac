# Core: clock coupling at the latch nodes

The whole macro did not regulate with the drawn core. At 50 uA every decision pumped at tt and ss_cold (pump_duty_pct 100), and the output rose to 2.906 V and 2.838 V. At ff_hot it read 2.862 V with 82.5 mV of ripple. With the zero resistors at 8 um the tt and ss_cold figures were the same, and ff_hot read 2.843 V with 44.1 mV. The drawn core before the load fingers were merged read 2.803 V at tt, with 50.2 mV of ripple and 19% of decisions pumping. The offset bench found no trip point at all, since its decisions never changed over the search range of plus and minus 7.9 mV, and that was so on the drawn core before the load fingers were merged too.

A scratch deck with the extracted core held the tap 9 mV above and then 10 mV below VREF for five periods each. At the latch instant L1 - L2 followed the input (-16 mV, then +17 mV), but L1 fell every time. With the 23 extracted capacitors from L1 and L2 to ISO, ISOB, the set and reset nodes, LT, DS1, DS2, the write nodes and VDD removed, and nothing else changed, the latch followed the input in both directions.

The cause is the routing of the clocked nets past the latch nodes. L1 couples 2.9 fF to ISO and 2.8 fF to ISOB, so their opposite edges nearly cancel, while L2 couples 1.2 fF to ISO and 0.1 fF to ISOB, and about 1.4 fF each to the set and reset nodes, which PHL lifts through their precharge switches (the set node reached 2.3 V). All of these edges fall at the latch instant, outside the offset loop, so together they act as a latch offset of more than 17 mV at L, or more than 10 mV at TAP. In the regulate runs, though, the comparator kept deciding low (DEC high) while the tap rose more than 40 mV above VREF, which is the opposite sign. So the error in the whole macro is not one fixed offset, and we have not yet found what sets its sign there. Each matched net must see the same clocked neighbours, or L1 and L2 must be shielded from ISO, ISOB, SN and RN, which is a change of the router in the layout script. Reordering the load, latch and drain-switch fingers in the placement left these couplings within 0.2 fF of their values, since they come from the order of the tracks. The note on clocked routing past the latch nodes gives the routing fix and what it left.

The scratch decks were built from the offset run folder of `signoff sim signoff/sugar_lift.toml offset --corner tt --samples 0 -j 1`, with the tap driven by a fixed pattern in place of the search, and run in ngspice outside the project. The regulate figures are from `signoff sim signoff/sugar_lift.toml regulate --corner CORNER --at iload=50u -j 1`.
