* sugar-lift phase generator, timing stages beside the synthesised logic
.subckt phasegen_timing VDD VSS CLK ENA clk_buf PHOS PHOSB PHL PHLB

* clock buffer
xclkbuf CLK VSS VSS VDD VDD clk_buf sky130_fd_sc_hd__clkbuf_4 $ seven pins, four of them in the logic

* tracking delay
* Four cells set the non-overlap gap (clk_gap), and one current-starved ramp sets the rest. The
* ramp node is held at VDD while clk_gap is low and discharged by a mirrored bias current once
* it rises, so its charge per period is fixed by the node's capacitance, not by the delay.
xtrack1 clk_buf VSS VSS VDD VDD track1 sky130_fd_sc_hd__dlygate4sd3_1
xtrack2 track1 VSS VSS VDD VDD track2 sky130_fd_sc_hd__dlygate4sd3_1
xtrack3 track2 VSS VSS VDD VDD track3 sky130_fd_sc_hd__dlygate4sd3_1
xtrack4 track3 VSS VSS VDD VDD clk_gap sky130_fd_sc_hd__dlygate4sd3_1

* ramp bias, off while ENA is low
* Same topology as the core's bias, so the ramp current follows it over the corners.
xrampeninv ENA VSS VSS VDD VDD ramp_enable_n sky130_fd_sc_hd__inv_1
xmrampen ramp_top ramp_enable_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrramp0 ramp_top ramp_r1 VSS sky130_fd_pr__res_high_po w=0.35 l=400 $ 3.2 MOhm in all, 0.37 uA at tt
xrramp1 ramp_r1 ramp_r2 VSS sky130_fd_pr__res_high_po w=0.35 l=400
xrramp2 ramp_r2 ramp_r3 VSS sky130_fd_pr__res_high_po w=0.35 l=400
xrramp3 ramp_r3 ramp_r4 VSS sky130_fd_pr__res_high_po w=0.35 l=400
xrramp4 ramp_r4 ramp_r5 VSS sky130_fd_pr__res_high_po w=0.35 l=400
xrramp5 ramp_r5 ramp_r6 VSS sky130_fd_pr__res_high_po w=0.35 l=400
xrramp6 ramp_r6 ramp_r7 VSS sky130_fd_pr__res_high_po w=0.35 l=400
xrramp7 ramp_r7 ramp_bias VSS sky130_fd_pr__res_high_po w=0.35 l=400
xmrampd ramp_bias ramp_bias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrampoff ramp_bias ramp_enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ramp, held at VDD while disabled
xmrampset ramp clk_gap VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmramphold ramp ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrampsw ramp clk_gap ramp_sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrampsrc ramp_sink ramp_bias VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 3.5 times the bias, sets the delay
xmrampcap VSS ramp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 4 fF beside the gate load
* The NOR's four stacked PMOS put its threshold near the NMOS threshold, so the ramp swings
* about VDD - VT on a current that is also set by VDD - VT. That cancels most of the supply
* and process spread, which an inverter at VDD/2 would leave in.
xramptrip ramp ramp ramp ramp VSS VSS VDD VDD ramp_trip sky130_fd_sc_hd__nor4_1
xlateinv ramp_trip VSS VSS VDD VDD clk_late_n sky130_fd_sc_hd__inv_1
xlatebuf clk_late_n VSS VSS VDD VDD clk_late sky130_fd_sc_hd__inv_1
* Once clk_late rises, this pulls the ramp to VSS, which ends the NOR's crossing current and
* sharpens its edge.
xmrampfb ramp_sink clk_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch phase
xphlnand clk_buf clk_late PHOSB VSS VSS VDD VDD phl_n sky130_fd_sc_hd__nand3_1
xphl phl_n VSS VSS VDD VDD PHL sky130_fd_sc_hd__inv_4 $ core switch and tail gates 30 fF
xphlinv phl_n VSS VSS VDD VDD phl_p sky130_fd_sc_hd__inv_2 $ quick, to keep PHLB close to PHL
xphlb phl_p VSS VSS VDD VDD PHLB sky130_fd_sc_hd__inv_4 $ 30 fF

* offset phase
* PHOS rises once PHL has fallen and the CLK fall has passed four delay cells.
xphosnor clk_buf clk_gap PHL VSS VSS VDD VDD phos_p sky130_fd_sc_hd__nor3_1
xphosb phos_p VSS VSS VDD VDD PHOSB sky130_fd_sc_hd__inv_4 $ 30 fF
xphosinv phos_p VSS VSS VDD VDD phos_n sky130_fd_sc_hd__inv_2 $ quick, to keep PHOS close to PHOSB
xphos phos_n VSS VSS VDD VDD PHOS sky130_fd_sc_hd__inv_4 $ core switch gates 30 fF

* wire loads, estimated
cw_CLK CLK VSS 2f
cw_clk_buf clk_buf VSS 5f
cw_track1 track1 VSS 2f
cw_track2 track2 VSS 2f
cw_track3 track3 VSS 2f
cw_clk_gap clk_gap VSS 2f
cw_ramp_enable_n ramp_enable_n VSS 2f
cw_ramp_bias ramp_bias VSS 2f
cw_ramp ramp VSS 2f
cw_ramp_sink ramp_sink VSS 2f
cw_ramp_trip ramp_trip VSS 2f
cw_clk_late_n clk_late_n VSS 2f
cw_clk_late clk_late VSS 2f
cw_PHOSB PHOSB VSS 5f
cw_phl_n phl_n VSS 2f
cw_PHL PHL VSS 5f
cw_phl_p phl_p VSS 2f
cw_PHLB PHLB VSS 5f
cw_phos_p phos_p VSS 2f
cw_phos_n phos_n VSS 2f
cw_PHOS PHOS VSS 5f
.ends phasegen_timing
