* core comparator, track and latch with set-reset output
.subckt comparator VDD VSS TAP VREF PHOS PHOSB PHL PHLB ENA VBN Y1 Y2 DEC

* input switches, positive gate
* transmission gates, since at ss_cold only the PMOS half conducts at 1.2 V
xmsa1n G1 PHOS VREF VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsa1p G1 PHOSB VREF VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmsb1n G1 PHOSB TAP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsb1p G1 PHOS TAP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* half-size dummies, positive gate
xmda1n G1 PHOSB G1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmda1p G1 PHOS G1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdb1n G1 PHOS G1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdb1p G1 PHOSB G1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* the negative gate has the same switches, both on VREF, so their charge matches
xmsa2n G2 PHOS VREF VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsa2p G2 PHOSB VREF VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmsb2n G2 PHOSB VREF VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsb2p G2 PHOS VREF VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmda2n G2 PHOSB G2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmda2p G2 PHOS G2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdb2n G2 PHOS G2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdb2p G2 PHOSB G2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input pair, weak inversion for gm/Id near 20; tail 8 bias units, about 9.5 uA at tt
xmi1a Y1 G1 TL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi1b Y1 G1 TL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi2a Y2 G2 TL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi2b Y2 G2 TL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmta TL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb TL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtc TL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtd TL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmte TL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtf TL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtg TL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmth TL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  

* load: diode and cross-coupled LVT PMOS in a 1.5:1 width ratio, for a tracking gain near 4
* at every corner. LVT keeps the Y nodes above 1 V at ss_cold. The diode pair is switched
* off while latching so that the latch reaches the rails.
xmx1a Y1 Y2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.9 l=0.35 ad=0.551 as=0.551 pd=4.38 ps=4.38
xmx1b Y1 Y2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.9 l=0.35 ad=0.551 as=0.551 pd=4.38 ps=4.38
xmx2a Y2 Y1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.9 l=0.35 ad=0.551 as=0.551 pd=4.38 ps=4.38
xmx2b Y2 Y1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.9 l=0.35 ad=0.551 as=0.551 pd=4.38 ps=4.38
xmd1a Y1 Y1 DS1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmd1b Y1 Y1 DS1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmd1c Y1 Y1 DS1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmd1d Y1 Y1 DS1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmd2a Y2 Y2 DS2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmd2b Y2 Y2 DS2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmd2c Y2 Y2 DS2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmd2d Y2 Y2 DS2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmds1 DS1 PHL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmds2 DS2 PHL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch pair, 4 um2 a side against offset; clocked tail is a plain switch
xml1a Y1 Y2 LT VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml1b Y1 Y2 LT VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2a Y2 Y1 LT VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2b Y2 Y1 LT VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlt LT PHL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Y reset for about 1.5 ns at the start of the offset phase. The latch leaves Y1 and Y2 at
* the rails, and without this the loop would spend half the phase undoing that swing.
xrdly0 PHOS VSS VSS VDD VDD RD0 sky130_fd_sc_hd__dlygate4sd3_1
xrdly1 RD0 VSS VSS VDD VDD RD1 sky130_fd_sc_hd__dlygate4sd3_1
xrdly2 RD1 VSS VSS VDD VDD RD2 sky130_fd_sc_hd__dlygate4sd3_1
xrdly3 RD2 VSS VSS VDD VDD PHOSD sky130_fd_sc_hd__dlygate4sd3_1
xrnor PHOSB PHOSD VSS VSS VDD VDD RST sky130_fd_sc_hd__nor2_1
xrinv RST VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_1
xmrn Y1 RST Y2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp Y1 RSTB Y2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* write enable, about 1.5 ns after PHL for regeneration
xwdly0 PHL VSS VSS VDD VDD WD0 sky130_fd_sc_hd__dlygate4sd3_1
xwdly1 WD0 VSS VSS VDD VDD WD1 sky130_fd_sc_hd__dlygate4sd3_1
xwdly2 WD1 VSS VSS VDD VDD WD2 sky130_fd_sc_hd__dlygate4sd3_1
xwdly3 WD2 VSS VSS VDD VDD WD3 sky130_fd_sc_hd__dlygate4sd3_1
xwand WD3 ENA VSS VSS VDD VDD WE sky130_fd_sc_hd__and2_1

* set and reset pull-downs, precharged while PHL is low
xmpsn SN PHL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmws1 SN Y1 WS1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmws2 WS1 PHL WS2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmws3 WS2 WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmprn RN PHL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwr1 RN Y2 WR1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwr2 WR1 PHL WR2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwr3 WR2 WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set-reset latch, cleared while ENA is low
xqs SN DECB VSS VSS VDD VDD DEC sky130_fd_sc_hd__nand2_1
xqr RN DEC ENA VSS VSS VDD VDD DECB sky130_fd_sc_hd__nand3_1

* wire load estimates
cwy1 Y1 VSS 3f
cwy2 Y2 VSS 3f
cwg1 G1 VSS 3f
cwg2 G2 VSS 3f
cwtl TL VSS 3f
cwlt LT VSS 2f
cwsn SN VSS 2f
cwrn RN VSS 2f
cwdec DEC VSS 3f
.ends comparator
