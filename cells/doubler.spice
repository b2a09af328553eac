* doubler: cross-coupled charge pump with boosted switch gates, flying and output capacitors
.subckt doubler VDD VSS VOUT PHA PHB

* phase decode
* PLATEA is high only while PHA is high and PHB is low, and PLATEB is always its complement.
* The reset state (both phases low) and any overlap of the phases therefore leave PLATEB
* high, and no edge ever raises one plate alone. Each side passes one inverter and one gate,
* so both plates move together whichever phase arrives first.
xphan PHAN PHA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xphap PHAN PHA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphbn PHBN PHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xphbp PHBN PHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* plate driver a
* PREA is NAND(PHA, PHBN)
xpreana PREA PHA PREAS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpreanb PREAS PHBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpreapa PREA PHA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpreapb PREA PHBN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 13.5 pF on each plate
xdrvan PLATEA PREA VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdrvap PLATEA PREA VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* plate driver b
* PREB is NOR(PHB, PHAN)
xprebna PREB PHB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprebnb PREB PHAN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprebpa PREBS PHB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprebpb PREB PHAN PREBS VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdrvbn PLATEB PREB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdrvbp PLATEB PREB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* flying capacitors, 12 pF
xflya FLYA PLATEA sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5
xflyb FLYB PLATEB sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5

* charging switch gates
* KICKA and KICKB swing between VDD and nearly 2 VDD with no load but two gates, so the
* charging switches keep their drive at start-up, when the flying nodes sink into an empty output.
xkicka KICKA PLATEA sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xkickb KICKB PLATEB sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xkchga VDD KICKB KICKA VDD sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkchgb VDD KICKA KICKB VDD sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* charging switches
* Body at VDD in an isolated p-well, so there is no body effect at the end of the charge.
* 40 um settles the plate to well under 1 mV in a 50 ns half at every corner.
xchga VDD KICKB FLYA VDD sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xchgb VDD KICKA FLYB VDD sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* transfer switch gates
* GATEA is the top of a 1 pF capacitor on the opposite plate, clamped to VOUT while its switch
* is off. It sits most of VDD below VOUT while its flying node transfers, which is far more
* drive than the other flying node would give a thick-oxide gate. Below VDD at start-up the
* clamp level also opens a path from VDD into the empty output. The 6 um clamps bring a
* kicked gate node back to VOUT before the well has fallen below it.
xboosta GATEA PLATEB sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xboostb GATEB PLATEA sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xclampa GATEA GATEB VOUT WELL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclampb GATEB GATEA VOUT WELL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* transfer switches, 200 Ohm at ss_cold with the boosted gate
xtrfa VOUT GATEA FLYA WELL sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xtrfb VOUT GATEB FLYB WELL sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

* well selector
* The common n-well follows the higher flying node, so a rising node does not forward-bias
* its transfer switch into the well.
xwella WELL FLYB FLYA WELL sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xwellb WELL FLYA FLYB WELL sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* edge selector
* SELA drops with PREA, just ahead of its plate, and pulls the well up with a rising flying
* node while the other node is still on its way down, as at start-up. A 20 kOhm poly resistor
* returns it to WELL within a few ns, so the selector never holds the well to a node that is
* being discharged. The resistor has no junction, so SELA may also swing above the well.
xsela SELA PREA sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xselb SELB PREB sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xsresa SELA WELL VSS sky130_fd_pr__res_high_po w=0.35 l=20
xsresb SELB WELL VSS sky130_fd_pr__res_high_po w=0.35 l=20
xedgea WELL SELA FLYA WELL sky130_fd_pr__pfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xedgeb WELL SELB FLYB WELL sky130_fd_pr__pfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58

* well tie
* With no pump activity the well would float below the flying nodes, which leakage holds near
* VDD. The tie holds it at VDD until VOUT has risen past VDD less a threshold. It is weak, so
* it barely loads the well at start-up.
xtie VDD VOUT WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* well junctions
* The deep n-well is tied to VDD, the p-well's own level, so the p-well junction never
* conducts, not even at start-up with VOUT at 0 V, and carries no bias to model. A flying node
* that dips below VDD forward-biases its n+ into the p-well, and that current comes from VDD.
* The kit has no n-well to substrate diode, so the deep n-well one stands in for WELL.
xdnwell VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=1000 perim=130
xnwell VSS WELL sky130_fd_pr__model__parasitic__diode_ps2dn area=700 perim=110

* output capacitor, 40 x 17.7 pF
* cap_mim_m3_2 is stacked over each cap_mim_m3_1 with its plates swapped, so that the
* outer plates (metal3 and metal5) are at VSS.
xoutl1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=94 l=94
xoutl2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=94 l=94
xoutl3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=94 l=94
xoutl4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=94 l=94
xoutl5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=94 l=94
xoutl6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=94 l=94
xoutl7 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=94 l=94
xoutl8 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=94 l=94
xoutl9 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=94 l=94
xoutl10 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=94 l=94
xoutl11 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=94 l=94
xoutl12 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=94 l=94
xoutl13 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=94 l=94
xoutl14 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=94 l=94
xoutl15 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=94 l=94
xoutl16 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=94 l=94
xoutl17 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=94 l=94
xoutl18 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=94 l=94
xoutl19 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=94 l=94
xoutl20 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=94 l=94
xoutu1 VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=94 l=94
xoutu2 VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=94 l=94
xoutu3 VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=94 l=94
xoutu4 VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=94 l=94
xoutu5 VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=94 l=94
xoutu6 VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=94 l=94
xoutu7 VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=94 l=94
xoutu8 VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=94 l=94
xoutu9 VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=94 l=94
xoutu10 VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=94 l=94
xoutu11 VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=94 l=94
xoutu12 VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=94 l=94
xoutu13 VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=94 l=94
xoutu14 VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=94 l=94
xoutu15 VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=94 l=94
xoutu16 VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=94 l=94
xoutu17 VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=94 l=94
xoutu18 VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=94 l=94
xoutu19 VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=94 l=94
xoutu20 VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=94 l=94

* bottom-plate capacitance estimates
* Metal3 to substrate at the kit's metal3-over-field values (cm3f 0.0126 fF/um2 and cm3fsw
* 0.108 fF/um of edge): 109 fF under a flying capacitor, 16 fF under a boost capacitor,
* 10 fF under a kick capacitor and 7 fF under a selector capacitor. The output capacitor's
* bottom plates are at VSS and add nothing.
cbota PLATEA VSS 135f
cbotb PLATEB VSS 135f
cbotsa PREA VSS 7f
cbotsb PREB VSS 7f

* wire load estimates
cwfa FLYA VSS 40f
cwfb FLYB VSS 40f
cwpa PLATEA VSS 30f
cwpb PLATEB VSS 30f
cwka KICKA VSS 10f
cwkb KICKB VSS 10f
cwga GATEA VSS 10f
cwgb GATEB VSS 10f
cwwell WELL VSS 20f
cwsa SELA VSS 5f
cwsb SELB VSS 5f
cwpha PHAN VSS 2f
cwphb PHBN VSS 2f
cwra PREA VSS 5f
cwrb PREB VSS 5f
cwout VOUT VSS 100f

.ends doubler
