.subckt chopdrive VDD VSS PD CLK VDDL CLK_SEQ CLEAR PHI SAMPLE_IN EN_IN PH1 PH1_B PH2 PH2_B SAMPLE SAMPLE_B EN EN_B

* Every device is at least 0.25 um long, since logic pfets at 0.15 um leak up to 200 nA per um at ff 125 C

* SEQUENCER SUPPLY
* PD opens the header and grounds VDDL, so the standard cells draw no leakage in TM 11
xheader VDDL PD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 0.6 kOhm at ss -40 C, 1.62 V; long for its leakage in TM 11
xvddl_off VDDL PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvddl_decoupling VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF for the cells' clock edges

* SUPPLY DETECT
* The sequencer's flops are unpowered in TM 11 and would come up in an unknown state when PD
* falls. EN and every switch stay off until VDDL is past 0.42 to 0.59 of VDD (ss -40 C to ff
* 125 C), which the header reaches within about a nanosecond, and CLEAR holds the flops cleared
* until then, so the count and the two-flop entry always start from reset.
xdetect_p vddl_low VDDL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ strong pull-up, long pull-down, for a threshold near half of VDD or above
xdetect_n vddl_low VDDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CLOCK RECEIVER
* A Schmitt trigger and a buffer on VDDL, so the sequencer's cells see edges of about 0.3 ns
* whatever the pin's edge (up to 20 ns), within their Liberty limit of 1.5 ns. The hysteresis is
* 0.43 to 0.61 V over the corners, with the thresholds 1.0 to 1.2 V and 0.45 to 0.73 V. Its
* delay of about 3.5 ns moves every sequencer edge alike. With VDDL cut in TM 11 it draws nothing.
xreceiver_p1 receiver_p CLK VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stacked pair sets the thresholds
xreceiver_p2 clk_sense CLK receiver_p VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreceiver_n2 clk_sense CLK receiver_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreceiver_n1 receiver_n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreceiver_feedback_p receiver_p clk_sense VSS VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ hysteresis
xreceiver_feedback_n receiver_n clk_sense VDDL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclk_seq_p CLK_SEQ clk_sense VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ six clock pins and their route
xclk_seq_n CLK_SEQ clk_sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RUN
* run is high when PD is low and VDDL is up
xrun_pa run_stack PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_pb run vddl_low run_stack VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_na run PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_nb run vddl_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SEQUENCER CLEAR
* In the VDD domain, so it is valid while VDDL ramps; drives the clear gate's one input
xclear_p CLEAR run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear_n CLEAR run VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ENABLE
xenable_pa enable_b EN_IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_pb enable_b run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_na enable_b EN_IN enable_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenable_nb enable_stack run VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenable_p enable enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_n enable enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p EN enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_n EN enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_b_p EN_B EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_b_n EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHASE INPUTS
* PHI crosses one threshold only, and both gates below take it through one stage each, an inverter
* or an always-on transmission gate, so that PH1 and PH2 last equally long
xphi_in_p phi_in PHI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphi_in_n phi_in PHI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphi_d_p phi_d phi_in VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphi_d_n phi_d phi_in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphi_b_n phi_in VDD phi_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphi_b_p phi_in VSS phi_b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHASE 1 GATE
* NAND of PHI low, enable and PH2 low for the gap delay
xp1_pa p1_b phi_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_pb p1_b enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_pc p1_b ph2_done VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_na p1_b phi_b p1_stack_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_nb p1_stack_1 enable p1_stack_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_nc p1_stack_2 ph2_done VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHASE 2 GATE
xp2_pa p2_b phi_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_pb p2_b enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_pc p2_b ph1_done VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_na p2_b phi_d p2_stack_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_nb p2_stack_1 enable p2_stack_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_nc p2_stack_2 ph1_done VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHASE 1 OUTPUTS
* PH1 through a transmission gate and an inverter, PH1_B through two inverters, so the edges cross together
xph1_match_n p1_b VDD ph1_match VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph1_match_p p1_b VSS ph1_match VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_p PH1 ph1_match VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ edges under 0.4 ns into the nuller at ss -40 C
xph1_n PH1 ph1_match VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_pre_p ph1_pre p1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_pre_n ph1_pre p1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph1_b_p PH1_B ph1_pre VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xph1_b_n PH1_B ph1_pre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHASE 2 OUTPUTS
xph2_match_n p2_b VDD ph2_match VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2_match_p p2_b VSS ph2_match VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2_p PH2 ph2_match VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xph2_n PH2 ph2_match VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2_pre_p ph2_pre p2_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2_pre_n ph2_pre p2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2_b_p PH2_B ph2_pre VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xph2_b_n PH2_B ph2_pre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GAP DELAYS
* A falling phase frees the other gate only after an RC rise and then an RC fall through res_high_po,
* each switched by a sharp edge and read by a like inverter. The two crossings move oppositely with the
* inverters' threshold, so the gap keeps within 2 to 5 ns over the corners, where a chain of gates
* alone spreads twofold.
xph1_rise_p ph1_rise_r PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph1_rise_r ph1_rise_r ph1_rise VSS sky130_fd_pr__res_high_po w=0.35 l=34  $ 33 kOhm, beside the switch so it sees the full gate drive
xph1_rise_n ph1_rise PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph1_rise_c VSS ph1_rise VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ accumulation in its own well on VSS, 30 fF
xph1_edge_b_p ph1_edge_b ph1_rise VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_edge_b_n ph1_edge_b ph1_rise VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph1_edge_p ph1_edge ph1_edge_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_edge_n ph1_edge ph1_edge_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph1_fall_p ph1_fall ph1_edge VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_fall_r ph1_fall ph1_fall_r VSS sky130_fd_pr__res_high_po w=0.35 l=34
xph1_fall_n ph1_fall_r ph1_edge VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_fall_c VSS ph1_fall VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph1_done_p ph1_done ph1_fall VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_done_n ph1_done ph1_fall VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2_rise_p ph2_rise_r PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph2_rise_r ph2_rise_r ph2_rise VSS sky130_fd_pr__res_high_po w=0.35 l=34
xph2_rise_n ph2_rise PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2_rise_c VSS ph2_rise VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph2_edge_b_p ph2_edge_b ph2_rise VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2_edge_b_n ph2_edge_b ph2_rise VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2_edge_p ph2_edge ph2_edge_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2_edge_n ph2_edge ph2_edge_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2_fall_p ph2_fall ph2_edge VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2_fall_r ph2_fall ph2_fall_r VSS sky130_fd_pr__res_high_po w=0.35 l=34
xph2_fall_n ph2_fall_r ph2_edge VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2_fall_c VSS ph2_fall VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph2_done_p ph2_done ph2_fall VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2_done_n ph2_done ph2_fall VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAMPLE WINDOW
* The hold opens when SAMPLE_IN falls, at the middle of the half, where the integrator's triangle
* crosses its mean, and closes after an RC fall of 20 to 30 ns. A hold that tracked through the
* whole count would let NULLP follow a quarter of the triangle, which shows at OUT as ripple, and
* a window cut from the count's end would grow with the clock's period.
xwindow_in_p sample_in_b SAMPLE_IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_in_n sample_in_b SAMPLE_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwindow_p window_slow sample_in_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_r_1 window_slow window_r_1 VSS sky130_fd_pr__res_high_po w=0.35 l=97  $ two 97 kOhm segments
xwindow_r_2 window_r_1 window_r_2 VSS sky130_fd_pr__res_high_po w=0.35 l=97
xwindow_n window_r_2 sample_in_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwindow_c VSS window_slow VSS VSS sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ accumulation in its own well on VSS, 0.13 pF
xwindow_b_p window_b window_slow VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_b_n window_b window_slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwindow_open_p window_open window_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_open_n window_open window_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAMPLE
* As the phases, SAMPLE through a transmission gate and an inverter, SAMPLE_B through two inverters
xsample_pa sample_nand sample_in_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_pb sample_nand window_open VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_pc sample_nand enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_na sample_nand sample_in_b sample_stack_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_nb sample_stack_1 window_open sample_stack_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_nc sample_stack_2 enable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_match_n sample_nand VDD sample_match VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_match_p sample_nand VSS sample_match VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_p SAMPLE sample_match VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample_n SAMPLE sample_match VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_pre_p sample_pre sample_nand VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_pre_n sample_pre sample_nand VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_b_p SAMPLE_B sample_pre VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample_b_n SAMPLE_B sample_pre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
* Estimated at 0.1 fF a micrometre of route until the block is drawn
cwire_clk CLK VSS 3f
cwire_clk_sense clk_sense VSS 2f
cwire_clk_seq CLK_SEQ VSS 5f
cwire_phi PHI VSS 5f
cwire_clear CLEAR VSS 5f
cwire_sample_in SAMPLE_IN VSS 5f
cwire_en_in EN_IN VSS 5f
cwire_ph1 PH1 VSS 20f
cwire_ph1_b PH1_B VSS 20f
cwire_ph2 PH2 VSS 20f
cwire_ph2_b PH2_B VSS 20f
cwire_sample SAMPLE VSS 10f
cwire_sample_b SAMPLE_B VSS 10f
cwire_en EN VSS 10f
cwire_en_b EN_B VSS 10f
cwire_vddl VDDL VSS 20f
.ends chopdrive
