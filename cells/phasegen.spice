* sugar-lift phase generator, enable sequence and pulse-skip gate
.subckt phasegen VDD VSS CLK EN DEC PHOS PHOSB PHL PHLB PHA PHB ENA

* tie and clock buffers
xtie VSS VSS VDD VDD tie_hi tie_lo sky130_fd_sc_hd__conb_1
xclkbuf CLK VSS VSS VDD VDD clk_buf sky130_fd_sc_hd__clkbuf_4 $ six clock pins
xclkinv clk_buf VSS VSS VDD VDD clk_n sky130_fd_sc_hd__clkinv_2

* sequence clock gates
* Each gate stops its registers once they can no longer change, and takes its enable
* from a state that EN low clears asynchronously, so a re-enable always restarts them.
xwaitdoneinv wait_done VSS VSS VDD VDD wait_done_n sky130_fd_sc_hd__inv_1
xcgwait clk_buf wait_done_n VSS VSS VDD VDD gclk_wait sky130_fd_sc_hd__dlclkp_1
xcgflag clk_n flag_n VSS VSS VDD VDD gclk_flag sky130_fd_sc_hd__dlclkp_1

* enable synchroniser
xsync1 gclk_wait tie_hi EN VSS VSS VDD VDD sync1 sky130_fd_sc_hd__dfrtp_1
xsync2 gclk_wait sync1 EN VSS VSS VDD VDD ena_q sky130_fd_sc_hd__dfrtp_1
xenabuf ena_q VSS VSS VDD VDD ENA sky130_fd_sc_hd__buf_4 $ core 20 fF and six pins
* The rising-edge flip-flops are reset by ena_fall, released half a period after ENA,
* because ENA is released inside their removal window (0.68 ns at ss, -40 C, 1.60 V).
xenafall gclk_flag ENA EN VSS VSS VDD VDD ena_fall sky130_fd_sc_hd__dfrtp_1

* enable wait counter
xcount0 gclk_wait count0_next ena_fall VSS VSS VDD VDD count0 sky130_fd_sc_hd__dfrtp_1
xcount1 gclk_wait count1_next ena_fall VSS VSS VDD VDD count1 sky130_fd_sc_hd__dfrtp_1
xcount2 gclk_wait count2_next ena_fall VSS VSS VDD VDD count2 sky130_fd_sc_hd__dfrtp_1
xwaitdone gclk_wait wait_next ena_fall VSS VSS VDD VDD wait_done sky130_fd_sc_hd__dfrtp_1
xinc0 count0 wait_done VSS VSS VDD VDD count0_next sky130_fd_sc_hd__xnor2_1
xcarry0 wait_done count0 VSS VSS VDD VDD carry0 sky130_fd_sc_hd__and2b_1
xinc1 count1 carry0 VSS VSS VDD VDD count1_next sky130_fd_sc_hd__xor2_1
xcarry1 carry0 count1 VSS VSS VDD VDD carry1 sky130_fd_sc_hd__and2_0
xinc2 count2 carry1 VSS VSS VDD VDD count2_next sky130_fd_sc_hd__xor2_1
xwaitset count0 count1 count2 wait_done VSS VSS VDD VDD wait_next sky130_fd_sc_hd__a31o_1

* start-up flag and wait state, falling edge
xdecinv DEC VSS VSS VDD VDD dec_n sky130_fd_sc_hd__inv_1
xflagset wait_done dec_n flag VSS VSS VDD VDD flag_next sky130_fd_sc_hd__a21o_1
xflag gclk_flag flag_next ENA VSS VSS VDD VDD flag sky130_fd_sc_hd__dfrtp_1
xflaginv flag VSS VSS VDD VDD flag_n sky130_fd_sc_hd__inv_1
xwaitfall gclk_flag wait_done ENA VSS VSS VDD VDD wait_fall sky130_fd_sc_hd__dfrtp_1

* clock gates
* DEC enters both gates straight from the comparator's latch. A register in this path
* delays the gate by one edge and makes the pump fire twice. The rising-edge gate sees the
* wait state retimed to the falling edge, so no input changes at the edge that closes it.
xgatefall DEC wait_done VSS VSS VDD VDD gate_fall sky130_fd_sc_hd__and2_0
xcgfall clk_n gate_fall VSS VSS VDD VDD gclk_fall sky130_fd_sc_hd__dlclkp_1
xgaterise DEC wait_fall flag_n VSS VSS VDD VDD gate_rise sky130_fd_sc_hd__and3_1
xcgrise clk_buf gate_rise VSS VSS VDD VDD gclk_rise sky130_fd_sc_hd__dlclkp_1

* toggle flip-flops
xtogfall gclk_fall tog_fall_n ENA VSS VSS VDD VDD tog_fall tog_fall_n sky130_fd_sc_hd__dfrbp_1
xtogrise gclk_rise tog_rise_n ena_fall VSS VSS VDD VDD tog_rise tog_rise_n sky130_fd_sc_hd__dfrbp_1

* pump phases
xpumpx tog_fall tog_rise VSS VSS VDD VDD pump_x sky130_fd_sc_hd__xor2_1
xpumpxn tog_fall tog_rise VSS VSS VDD VDD pump_xn sky130_fd_sc_hd__xnor2_1
xpha pump_x ENA VSS VSS VDD VDD PHA sky130_fd_sc_hd__and2_2 $ doubler driver 20 fF
xphb pump_xn ENA VSS VSS VDD VDD PHB sky130_fd_sc_hd__and2_2 $ doubler driver 20 fF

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
cw_tie_hi tie_hi VSS 2f
cw_CLK CLK VSS 2f
cw_clk_buf clk_buf VSS 5f
cw_clk_n clk_n VSS 2f
cw_EN EN VSS 2f
cw_sync1 sync1 VSS 2f
cw_ena_q ena_q VSS 2f
cw_ENA ENA VSS 5f
cw_ena_fall ena_fall VSS 2f
cw_wait_done_n wait_done_n VSS 2f
cw_gclk_wait gclk_wait VSS 2f
cw_gclk_flag gclk_flag VSS 2f
cw_count0_next count0_next VSS 2f
cw_count0 count0 VSS 2f
cw_count1_next count1_next VSS 2f
cw_count1 count1 VSS 2f
cw_count2_next count2_next VSS 2f
cw_count2 count2 VSS 2f
cw_wait_next wait_next VSS 2f
cw_wait_done wait_done VSS 2f
cw_carry0 carry0 VSS 2f
cw_carry1 carry1 VSS 2f
cw_DEC DEC VSS 2f
cw_dec_n dec_n VSS 2f
cw_flag flag VSS 2f
cw_flag_next flag_next VSS 2f
cw_flag_n flag_n VSS 2f
cw_wait_fall wait_fall VSS 2f
cw_gate_fall gate_fall VSS 2f
cw_gclk_fall gclk_fall VSS 2f
cw_gate_rise gate_rise VSS 2f
cw_gclk_rise gclk_rise VSS 2f
cw_tog_fall_n tog_fall_n VSS 2f
cw_tog_fall tog_fall VSS 2f
cw_tog_rise_n tog_rise_n VSS 2f
cw_tog_rise tog_rise VSS 2f
cw_pump_x pump_x VSS 2f
cw_pump_xn pump_xn VSS 2f
cw_PHA PHA VSS 5f
cw_PHB PHB VSS 5f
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
.ends phasegen
