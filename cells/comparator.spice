* core comparator: input switches, track-and-latch front end, set-reset output
.subckt comparator VDD VSS TAP VREF PHOS PHOSB PHL PHLB ENA VBN Y1 Y2 DEC

* input switches, positive gate
* PMOS alone, since at 1.2 V the NMOS half of a transmission gate hardly conducts at ss_cold
* and its channel and junctions only add charge that TAP must give G1 every period.
xmsa1p G1 PHOSB VREF VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsb1p G1 PHOS TAP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half-size dummies
xmda1p G1 PHOS G1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdb1p G1 PHOSB G1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* the negative gate has the same switches, both on VREF, so their charge matches
xmsa2p G2 PHOSB VREF VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsb2p G2 PHOS VREF VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmda2p G2 PHOS G2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdb2p G2 PHOSB G2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair, 2 um2 a side at W/L 8; tail of 8 bias units, about 9.5 uA at tt
* The gate area sets most of the charge that TAP gives G1 every period, and the loop cancels
* the pair's own mismatch.
xmi1a Y1 G1 TL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi1b Y1 G1 TL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2a Y2 G2 TL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2b Y2 G2 TL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmta TL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtb TL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtc TL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd TL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmte TL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtf TL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtg TL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmth TL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHL delayed by about 1.5 ns, a poly line into one delay cell in place of a four-cell chain
xpdlyr PHL PD0 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xpdly0 PD0 VSS VSS VDD VDD PHLD sky130_fd_sc_hd__dlygate4sd3_1

* isolation window, from the rise of PHL until the delayed PHL falls
xisob PHL PHLD VSS VSS VDD VDD ISOB sky130_fd_sc_hd__nor2_1
xiso ISOB VSS VSS VDD VDD ISO sky130_fd_sc_hd__inv_1

* drain switches and keepers
* The input drains (Y1, Y2, which the offset loop also uses) leave the latch nodes while the
* latch swings them. Diode keepers hold them near their tracking level, so the input pair,
* the correction pair and the aux pair see almost no step, and the next offset phase starts
* without first pulling the drains down from VDD.
xmis1a L1 ISO Y1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmis1b L1 ISO Y1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmis2a L2 ISO Y2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmis2b L2 ISO Y2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The keepers are four 2.5/0.5 fingers a side, near the W/L of 20 of the latch-node loads, so
* the drains step down only about 40 mV when they are isolated, and the gate charge of the
* input pair, which TAP supplies through the latch phase, hardly moves. Each keeper is a diode
* from VDD switched onto its drain, so in the offset phase the loop sees only the switch. The
* switch is LVT and two fingers wide because its source sits a diode drop below VDD.
xmik1a KS1 KS1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmik1b KS1 KS1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmik1c KS1 KS1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmik1d KS1 KS1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmik2a KS2 KS2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmik2b KS2 KS2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmik2c KS2 KS2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmik2d KS2 KS2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmks1a Y1 ISOB KS1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmks1b Y1 ISOB KS1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmks2a Y2 ISOB KS2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmks2b Y2 ISOB KS2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch-node loads, cross-coupled and diode LVT PMOS in an 8:12 width ratio for a tracking gain near 4.5
* The diodes are cut while PHL is high so that the latch reaches the rails.
* We use two cross-coupled and four diode fingers a side, not 0.5 um fingers, because each
* finger on a latch node brings its own wiring, and the latch node is a pole of the offset loop.
xmx1a L1 L2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx1b L1 L2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx2a L2 L1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx2b L2 L1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1a L1 L1 DS1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmd1b L1 L1 DS1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmd1c L1 L1 DS1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmd1d L1 L1 DS1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmd2a L2 L2 DS2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmd2b L2 L2 DS2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmd2c L2 L2 DS2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmd2d L2 L2 DS2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmds1 DS1 PHL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmds2 DS2 PHL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch pair, 2 um2 a side, and clocked tail
xml1a L1 L2 LT VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml1b L1 L2 LT VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2a L2 L1 LT VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2b L2 L1 LT VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlt LT PHL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch-node equalizer, from the fall of PHL until the delayed PHL falls
* Every offset phase then starts from balanced latch nodes, whatever the last decision was.
xeqb PHLB PHLD VSS VSS VDD VDD EQB sky130_fd_sc_hd__nand2_1
xeq EQB VSS VSS VDD VDD EQ sky130_fd_sc_hd__inv_1
xmeqn L1 EQ L2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeqp L1 EQB L2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* write enable, once the latch has regenerated
xwand PHLD ENA VSS VSS VDD VDD WE sky130_fd_sc_hd__and2_1

* set and reset pull-downs, precharged while PHL is low
xmpsn SN PHL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmws1 SN L1 WS1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmws2 WS1 PHL WS2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmws3 WS2 WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmprn RN PHL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwr1 RN L2 WR1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwr2 WR1 PHL WR2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwr3 WR2 WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set-reset latch, cleared while ENA is low
xqs SN DECB VSS VSS VDD VDD DEC sky130_fd_sc_hd__nand2_1
xqr RN DEC ENA VSS VSS VDD VDD DECB sky130_fd_sc_hd__nand3_1

.ends comparator
