* core offset-cancellation loop and bias
.subckt offset_loop VDD VSS Y1 Y2 PHOS PHOSB ENA VBN

* bias, off while ENA is low, about 1.2 uA at tt for every unit mirror below
* The units are 1 um2 so that VBN, charged by the bias current alone, settles within two periods of ENA.
xbinv ENA VSS VSS VDD VDD ENAB sky130_fd_sc_hd__inv_1
xmbs BR0 ENAB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb0 BR0 BR1 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrb1 BR1 BR2 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrb2 BR2 BR3 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrb3 BR3 BR4 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrb4 BR4 BR5 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrb5 BR5 BR6 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrb6 BR6 BR7 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrb7 BR7 VBN VSS sky130_fd_pr__res_high_po w=0.35 l=120
xmbd VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboff VBN ENAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* aux pair
xma1a O1 Y1 AT VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xma1b O1 Y1 AT VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xma2a O2 Y2 AT VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xma2b O2 Y2 AT VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmata AT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatb AT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PMOS current-source loads, gates on the common-mode midpoint
xmp1a O1 CM LS VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1b O1 CM LS VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2a O2 CM LS VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2b O2 CM LS VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode sense
* The midpoint is quiet for a differential signal, so each resistor loads its own output
* and sets the aux gain. The sink pulls the midpoint below the outputs by its current
* times R/2, which lifts the outputs by the same amount for the hold switches at ss_cold.
xrc1 O1 CM VSS sky130_fd_pr__res_high_po w=0.35 l=150
xrc2 O2 CM VSS sky130_fd_pr__res_high_po w=0.35 l=150
xmcs CM VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load sources cut while ENA is low
xmls LS ENAB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* outputs shorted outside the offset phase
* Otherwise the aux pair integrates the tracking signal onto the outputs, which lands on the
* hold capacitors when the switches close, and its drain swing loads the latch nodes through
* the gate-drain capacitance while they track.
xmoeqn O1 PHOSB O2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoeqp O1 PHOS O2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold switches and half-size dummies
xmh1n H1 PHOS O1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmh1p H1 PHOSB O1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmhd1n H1 PHOSB H1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhd1p H1 PHOS H1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmh2n H2 PHOS O2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmh2p H2 PHOSB O2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmhd2n H2 PHOSB H2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhd2p H2 PHOS H2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold capacitors, 0.3 pF with the bottom plate on VSS, each behind about 11 kOhm that puts
* a zero near the latch-node pole. No current flows once the switch opens, so the held value is kept.
xrz1 H1 K1 VSS sky130_fd_pr__res_high_po w=0.35 l=10
xrz2 H2 K2 VSS sky130_fd_pr__res_high_po w=0.35 l=10
xch1 K1 VSS sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xch2 K2 VSS sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

* hold capacitors cleared to VSS while ENA is low
* The hold switches still follow PHOS with ENA low, so the clear also pulls the aux outputs and
* the midpoint down, and it draws no current only because the load sources are cut. After ENA
* the loads start fully on and lift the common mode from below, much faster than the aux tail
* could pull it down from VDD.
xmhc1 K1 ENAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhc2 K2 ENAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* correction pair
xmc1a Y1 H2 CT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1b Y1 H2 CT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2a Y2 H1 CT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2b Y2 H1 CT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcta CT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmctb CT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmctc CT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmctd CT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcte CT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends offset_loop
