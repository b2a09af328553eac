* core offset-cancellation loop and bias
.subckt offset_loop VDD VSS Y1 Y2 PHOS PHOSB ENA VBN

* bias, off while ENA is low: about 1.2 uA at tt, one unit for every mirror below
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
xmbd VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboff VBN ENAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* aux pair with resistive loads, which also set its common mode. The load drop scales
* with the bias current, so the outputs sit near 1.2 V at every corner and the hold
* switches keep their drive at ss_cold. Resistors rather than PMOS sources add no load
* mismatch and settle the common mode of the hold capacitors in a few periods.
xma1a O1 Y1 AT VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma1b O1 Y1 AT VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2a O2 Y2 AT VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2b O2 Y2 AT VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmata AT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmatb AT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmatc AT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmatd AT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmate AT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmatf AT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmatg AT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmath AT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl10 VDD RL11 VSS sky130_fd_pr__res_high_po w=0.35 l=64
xrl11 RL11 O1 VSS sky130_fd_pr__res_high_po w=0.35 l=64
xrl20 VDD RL21 VSS sky130_fd_pr__res_high_po w=0.35 l=64
xrl21 RL21 O2 VSS sky130_fd_pr__res_high_po w=0.35 l=64

* hold window: opens with PHOS but closes only after the comparator has reset the Y nodes
xhd0 PHOS VSS VSS VDD VDD HD0 sky130_fd_sc_hd__dlygate4sd3_1
xhd1 HD0 VSS VSS VDD VDD HD1 sky130_fd_sc_hd__dlygate4sd3_1
xhd2 HD1 VSS VSS VDD VDD HD2 sky130_fd_sc_hd__dlygate4sd3_1
xhd3 HD2 VSS VSS VDD VDD HD3 sky130_fd_sc_hd__dlygate4sd3_1
xhand PHOS HD3 VSS VSS VDD VDD HOLD sky130_fd_sc_hd__and2_1
xhinv HOLD VSS VSS VDD VDD HOLDB sky130_fd_sc_hd__inv_1

* aux outputs equalized outside the hold window
xmoen O1 HOLDB O2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoep O1 HOLD O2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold switches and half-size dummies
xmh1n H1 HOLD O1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmh1p H1 HOLDB O1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmhd1n H1 HOLDB H1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhd1p H1 HOLD H1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmh2n H2 HOLD O2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmh2p H2 HOLDB O2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmhd2n H2 HOLDB H2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhd2p H2 HOLD H2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold capacitors, bottom plate on VSS, each behind a resistor that adds a zero at the Y-node pole
xrz1 H1 K1 VSS sky130_fd_pr__res_high_po w=0.35 l=8
xrz2 H2 K2 VSS sky130_fd_pr__res_high_po w=0.35 l=8
xch1 K1 VSS sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xch2 K2 VSS sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

* hold capacitors equalized while ENA is low
xmhen K1 ENAB K2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhep K1 ENA K2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* correction pair, about 0.4 of the input gm, so its noise stays small
xmc1a Y1 H2 CT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1b Y1 H2 CT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2a Y2 H1 CT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2b Y2 H1 CT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcta CT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmctb CT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmctc CT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmctd CT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcte CT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimates
cwo1 O1 VSS 4f
cwo2 O2 VSS 4f
cwh1 H1 VSS 4f
cwh2 H2 VSS 4f
cwat AT VSS 2f
cwct CT VSS 2f
cwvbn VBN VSS 10f
.ends offset_loop
