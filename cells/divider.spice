* divider: res_high_po string, 16-tap transmission-gate tree, capacitive divider on TAP

* tree switch
* Minimum devices, since the tap only feeds gates and the capacitive divider. At ss_cold
* the NMOS has 0.4 V of drive at 1.2 V, so the PMOS carries the tap and is made twice as wide.
.subckt divider_tgate A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp A ENB B VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends divider_tgate

.subckt divider VOUT VSS VDD TRIM0 TRIM1 TRIM2 TRIM3 TAP

* code complements
xn0 TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp0 TRIMB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 TRIMB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 TRIMB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3 TRIMB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 TRIMB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* string
* Each segment is R = 965 + 994.9 l (ohm, l in um) at w = 0.35, fitted to the kit's
* res_high_po at tt. Tap c sits at 1.2 / (2.80 - 0.018 (c - 8)) of VOUT, so each
* higher code lowers the regulated VOUT by 18 mV. The string is 1.40 MOhm, 2 uA at 2.80 V.
* bottom 570.7 kOhm, eleven 50.7 kOhm units and a 12.8 kOhm end piece
xrl0 VSS L1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrl1 L1 L2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrl2 L2 L3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrl3 L3 L4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrl4 L4 L5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrl5 L5 L6 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrl6 L6 L7 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrl7 L7 L8 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrl8 L8 L9 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrl9 L9 L10 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrl10 L10 L11 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrl11 L11 T0 VSS sky130_fd_pr__res_high_po w=0.35 l=11.94

* tap segments, 3.51 to 4.20 kOhm
xrs0 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=2.56
xrs1 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=2.60
xrs2 T2 T3 VSS sky130_fd_pr__res_high_po w=0.35 l=2.645
xrs3 T3 T4 VSS sky130_fd_pr__res_high_po w=0.35 l=2.69
xrs4 T4 T5 VSS sky130_fd_pr__res_high_po w=0.35 l=2.74
xrs5 T5 T6 VSS sky130_fd_pr__res_high_po w=0.35 l=2.785
xrs6 T6 T7 VSS sky130_fd_pr__res_high_po w=0.35 l=2.835
xrs7 T7 T8 VSS sky130_fd_pr__res_high_po w=0.35 l=2.88
xrs8 T8 T9 VSS sky130_fd_pr__res_high_po w=0.35 l=2.93
xrs9 T9 T10 VSS sky130_fd_pr__res_high_po w=0.35 l=2.985
xrs10 T10 T11 VSS sky130_fd_pr__res_high_po w=0.35 l=3.035
xrs11 T11 T12 VSS sky130_fd_pr__res_high_po w=0.35 l=3.09
xrs12 T12 T13 VSS sky130_fd_pr__res_high_po w=0.35 l=3.14
xrs13 T13 T14 VSS sky130_fd_pr__res_high_po w=0.35 l=3.195
xrs14 T14 T15 VSS sky130_fd_pr__res_high_po w=0.35 l=3.255

* top 771.7 kOhm, an 11.1 kOhm end piece and fifteen units
xrh0 T15 H1 VSS sky130_fd_pr__res_high_po w=0.35 l=10.165
xrh1 H1 H2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrh2 H2 H3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrh3 H3 H4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrh4 H4 H5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrh5 H5 H6 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrh6 H6 H7 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrh7 H7 H8 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrh8 H8 H9 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrh9 H9 H10 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrh10 H10 H11 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrh11 H11 H12 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrh12 H12 H13 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrh13 H13 H14 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrh14 H14 H15 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrh15 H15 VOUT VSS sky130_fd_pr__res_high_po w=0.35 l=50

* tree level 1, TRIM0 picks the odd tap
xa0 T0 N1A TRIMB0 TRIM0 VDD VSS divider_tgate
xa1 T1 N1A TRIM0 TRIMB0 VDD VSS divider_tgate
xa2 T2 N1B TRIMB0 TRIM0 VDD VSS divider_tgate
xa3 T3 N1B TRIM0 TRIMB0 VDD VSS divider_tgate
xa4 T4 N1C TRIMB0 TRIM0 VDD VSS divider_tgate
xa5 T5 N1C TRIM0 TRIMB0 VDD VSS divider_tgate
xa6 T6 N1D TRIMB0 TRIM0 VDD VSS divider_tgate
xa7 T7 N1D TRIM0 TRIMB0 VDD VSS divider_tgate
xa8 T8 N1E TRIMB0 TRIM0 VDD VSS divider_tgate
xa9 T9 N1E TRIM0 TRIMB0 VDD VSS divider_tgate
xa10 T10 N1F TRIMB0 TRIM0 VDD VSS divider_tgate
xa11 T11 N1F TRIM0 TRIMB0 VDD VSS divider_tgate
xa12 T12 N1G TRIMB0 TRIM0 VDD VSS divider_tgate
xa13 T13 N1G TRIM0 TRIMB0 VDD VSS divider_tgate
xa14 T14 N1H TRIMB0 TRIM0 VDD VSS divider_tgate
xa15 T15 N1H TRIM0 TRIMB0 VDD VSS divider_tgate

* tree level 2
xb0 N1A N2A TRIMB1 TRIM1 VDD VSS divider_tgate
xb1 N1B N2A TRIM1 TRIMB1 VDD VSS divider_tgate
xb2 N1C N2B TRIMB1 TRIM1 VDD VSS divider_tgate
xb3 N1D N2B TRIM1 TRIMB1 VDD VSS divider_tgate
xb4 N1E N2C TRIMB1 TRIM1 VDD VSS divider_tgate
xb5 N1F N2C TRIM1 TRIMB1 VDD VSS divider_tgate
xb6 N1G N2D TRIMB1 TRIM1 VDD VSS divider_tgate
xb7 N1H N2D TRIM1 TRIMB1 VDD VSS divider_tgate

* tree level 3
xc0 N2A N3A TRIMB2 TRIM2 VDD VSS divider_tgate
xc1 N2B N3A TRIM2 TRIMB2 VDD VSS divider_tgate
xc2 N2C N3B TRIMB2 TRIM2 VDD VSS divider_tgate
xc3 N2D N3B TRIM2 TRIMB2 VDD VSS divider_tgate

* tree level 4
xd0 N3A TAP TRIMB3 TRIM3 VDD VSS divider_tgate
xd1 N3B TAP TRIM3 TRIMB3 VDD VSS divider_tgate

* capacitive divider on TAP
* 0.75 pF over 1.00 pF is the code-8 ratio, so TAP follows fast VOUT steps
* and swallows the comparator's kickback, whatever the tree's resistance.
* Both top plates face TAP to keep the bottom-plate load off it.
xcu TAP VOUT sky130_fd_pr__cap_mim_m3_1 w=19.215 l=19.215
xcd TAP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* bottom plate of xcu, 375 um2 at 0.035 fF/um2 (metal3 to substrate, estimate)
cbu VOUT VSS 13f

* wire loads, estimates
cwtap TAP VSS 10f
cw1a N1A VSS 3f
cw1b N1B VSS 3f
cw1c N1C VSS 3f
cw1d N1D VSS 3f
cw1e N1E VSS 3f
cw1f N1F VSS 3f
cw1g N1G VSS 3f
cw1h N1H VSS 3f
cw2a N2A VSS 4f
cw2b N2B VSS 4f
cw2c N2C VSS 4f
cw2d N2D VSS 4f
cw3a N3A VSS 5f
cw3b N3B VSS 5f
cwt0 TRIMB0 VSS 6f
cwt1 TRIMB1 VSS 4f
cwt2 TRIMB2 VSS 3f
cwt3 TRIMB3 VSS 3f

.ends divider
