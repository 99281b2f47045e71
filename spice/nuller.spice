.subckt nuller VDD VSS INP INN NULLP NULLN VBP PH1 PH1_B PH2 PH2_B SAMPLE SAMPLE_B EN EN_B

* ALWAYS-ON REFERENCES
* These stay up with EN low, so that NULLP and NULLN hold the aux pair balanced at VCM with CHOP = 0.
* Narrow devices mirror far above their width ratio, so each current below is a count of one of
* two units: the PMOS unit 8/2 (0.39 uA from VBP at every corner) and the NMOS unit 8/8.
xref_source nref VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PMOS unit, 0.39 uA
xref_diode nref nref VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ NMOS unit

* COMMON-MODE LEVEL
* VCM sits one aux-pair VSG and 0.19 V below VDD, 0.47 V at ss -40 C and 1.25 V at ff 125 C, so the
* aux pair's tail keeps its room at every corner and so do the output cascodes below VCM
xvcm_drop_1 VDD vcm_drop_1 VSS sky130_fd_pr__res_high_po w=0.35 l=97  $ five 97 kOhm segments, 0.19 V
xvcm_drop_2 vcm_drop_1 vcm_drop_2 VSS sky130_fd_pr__res_high_po w=0.35 l=97
xvcm_drop_3 vcm_drop_2 vcm_drop_3 VSS sky130_fd_pr__res_high_po w=0.35 l=97
xvcm_drop_4 vcm_drop_3 vcm_drop_4 VSS sky130_fd_pr__res_high_po w=0.35 l=97
xvcm_drop_5 vcm_drop_4 vcm_top VSS sky130_fd_pr__res_high_po w=0.35 l=97
xvcm_level vcm vcm vcm_top vcm_top sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ density and well of the aux pair
xvcm_sink vcm nref VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ NMOS unit

* BIAS SWITCH
* The stage's PMOS sources take their gates from bias_p, which EN low pulls to VDD
xbias_on_p bias_p EN_B VBP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ carries no current
xbias_on_n bias_p EN VBP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ with the pfet, passes VBP from 0.47 to 1.14 V
xbias_off bias_p EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, so it leaks little into bias_p at 125 C

* INPUT CHOPPER
* PH1 takes INP to gate_1 and INN to gate_2, PH2 crosses them. Each switch has a half-size
* dummy on either side, driven by its complement, to take back the channel charge.
xin_1p INP PH1 gate_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 29 kOhm at 0.7 V, ss -40 C, under 1 ns into the pair's gate
xin_1n INN PH1 gate_2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin_2p INP PH2 gate_2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin_2n INN PH2 gate_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdummy_1p_in INP PH1_B INP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy_1p_gate gate_1 PH1_B gate_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy_1n_in INN PH1_B INN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy_1n_gate gate_2 PH1_B gate_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy_2p_in INP PH2_B INP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy_2p_gate gate_2 PH2_B gate_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy_2n_in INN PH2_B INN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy_2n_gate gate_1 PH2_B gate_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT PAIR
* Small for the 50 fF input budget (30 fF with the switches), since its offset and flicker noise
* are chopped
xpair_1 pair_1 gate_1 tail well sky130_fd_pr__pfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 0.9 uA, weak inversion, L of the main pair
xpair_2 pair_2 gate_2 tail well sky130_fd_pr__pfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58

* PAIR CASCODES
* Gates on VSS, in the pair's well at twice the pair's density: their VSG is a little above the
* pair's, so the pair keeps a VSD a little under INP (0.12 V at INP 0.2 V, ff 125 C) and the tail
* keeps its room. They lift the folding nodes' impedance, which sets how much cascode mismatch
* behind the output chopper shows.
xpair_cascode_1 x_1 VSS pair_1 well sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpair_cascode_2 x_2 VSS pair_2 well sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtail_1 tail bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1.1 uA each
xtail_2 tail bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WELL BIAS
* As in the main pair, the pair's own n-well sits below its common source, here by a fixed drop
* (0.26 V at ff 125 C, 0.37 V at ss -40 C) that an NMOS unit draws through 0.88 MOhm; a divider
* would take most of this small tail
xwell_1 tail well_1 VSS sky130_fd_pr__res_high_po w=0.35 l=97  $ nine 97 kOhm segments
xwell_2 well_1 well_2 VSS sky130_fd_pr__res_high_po w=0.35 l=97
xwell_3 well_2 well_3 VSS sky130_fd_pr__res_high_po w=0.35 l=97
xwell_4 well_3 well_4 VSS sky130_fd_pr__res_high_po w=0.35 l=97
xwell_5 well_4 well_5 VSS sky130_fd_pr__res_high_po w=0.35 l=97
xwell_6 well_5 well_6 VSS sky130_fd_pr__res_high_po w=0.35 l=97
xwell_7 well_6 well_7 VSS sky130_fd_pr__res_high_po w=0.35 l=97
xwell_8 well_7 well_8 VSS sky130_fd_pr__res_high_po w=0.35 l=97
xwell_9 well_8 well VSS sky130_fd_pr__res_high_po w=0.35 l=97
xwell_sink well nref VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ NMOS unit

* FOLDING SINKS
* Both sit ahead of the output chopper, so their mismatch is chopped with the pair's
xsink_1a sink_1 nref VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ two NMOS units a side, 0.78 uA
xsink_1b sink_1 nref VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink_2a sink_2 nref VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink_2b sink_2 nref VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrim_1a sink_1 cm_control VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ common-mode share, three units a side, 0 to 1.2 uA
xtrim_1b sink_1 cm_control VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrim_1c sink_1 cm_control VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrim_2a sink_2 cm_control VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrim_2b sink_2 cm_control VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrim_2c sink_2 cm_control VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SINK CASCODES
* On the cascodes' gate line but denser, so they hold the sinks' drains 0.13 to 0.19 V below the
* folding nodes. The folding nodes then carry almost no conductance or capacitance of their own.
xsink_cascode_1 x_1 vcn sink_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1.2 uA through a half square
xsink_cascode_2 x_2 vcn sink_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT CHOPPER
* At the cascodes' sources, where the folding nodes are low impedance. Break before make, so the
* two cascodes' sources are never joined: their mismatch would move charge at every edge.
xout_1 x_1 PH1 source_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a few kOhm against 100 kOhm of cascode source
xout_2 x_2 PH1 source_p VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_3 x_1 PH2 source_p VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_4 x_2 PH2 source_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NMOS CASCODES
* Their mismatch sits behind the output chopper and moves the folding nodes with the chopper;
* 1 mV between them leaves about 13 uV at the input, so they are large
xcascode_n int_n vcn source_n VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 0.39 uA
xcascode_p int_p vcn source_p VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS CASCODES
xcascode_top_n int_n vcp top_n VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ large, as the NMOS cascodes; 2.6 uV for 1 mV
xcascode_top_p int_p vcp top_p VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* LOAD SOURCES
xload_a load_a bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PMOS unit
xload_b load_b bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LOAD CHOPPER
* Swaps the two load sources between the halves with the output chopper, so their mismatch is
* chopped; break before make, as the output chopper
xload_1a load_a PH1_B top_n VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 9 kOhm at ss -40 C, small beside the cascode's source
xload_1b load_b PH1_B top_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_2a load_a PH2_B top_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_2b load_b PH2_B top_n VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CASCODE BIAS
* A replica of cascode over sink with the sink's replica narrow, so the folding nodes sit a few
* thermal voltages above VSS and follow the sinks' saturation voltage over temperature
xvcn_source vcn bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PMOS unit
xvcn_top vcn vcn vcn_mid VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ copy of a cascode
xvcn_bottom vcn_mid vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sets the folding nodes, 0.23 to 0.39 V over the corners

* PMOS CASCODE BIAS
* The same replica for the PMOS side, drawn from an NMOS unit that EN switches off
xvcp_bottom vcp vcp vcp_mid VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ copy of a cascode
xvcp_top vcp_mid vcp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ leaves the loads 0.24 to 0.41 V
xvcp_switch vcp EN vcp_sink VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ carries 0.39 uA with little drop
xvcp_sink vcp_sink nref VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ NMOS unit

* COMMON-MODE LOOP
* Two pairs share one tail: the outputs on one side, VCM on the other. A rise of the outputs'
* mean raises cm_control and the trim sinks pull the outputs back.
xcm_tail cm_common bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PMOS unit
xcm_sense_p cm_sense int_p cm_common cm_common sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ short and on its own well, for room under VDD at ss -40 C
xcm_sense_n cm_sense int_n cm_common cm_common sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm_ref_1 cm_control vcm cm_common cm_common sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm_ref_2 cm_control vcm cm_common cm_common sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm_sense_load cm_sense cm_sense VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ NMOS unit
xcm_diode cm_control cm_control VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ NMOS unit

* INTEGRATOR
* 2.5 pF between the outputs, half each way round so the bottom plates load both alike,
* and 1 pF from each output to VSS, which sets the common-mode loop's crossover
xint_p1 int_p int_n sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07  $ 0.25 pF units; set the nulling loop's crossover near 40 kHz
xint_p2 int_p int_n sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
xint_p3 int_p int_n sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
xint_p4 int_p int_n sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
xint_p5 int_p int_n sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
xint_n1 int_n int_p sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
xint_n2 int_n int_p sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
xint_n3 int_n int_p sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
xint_n4 int_n int_p sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
xint_n5 int_n int_p sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
xcm_p int_p VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcm_n int_n VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* SAMPLE AND HOLD
* Transmission gates, since the outputs sit at 0.45 V at ss -40 C and 1.24 V at ff 125 C;
* the two halves' charge largely cancels, and what is left is alike on both sides
xsample_p_n int_p SAMPLE NULLP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2.3 to 6.7 kOhm with the pfet into 1 pF, within the 21 ns window
xsample_p_p int_p SAMPLE_B NULLP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsample_n_n int_n SAMPLE NULLN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsample_n_p int_n SAMPLE_B NULLN VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_p NULLP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF
xhold_n NULLN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* RESET
* EN low ties both outputs and both held levels to VCM
xreset_p int_p EN_B vcm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, for its leakage into the outputs at 125 C
xreset_n int_n EN_B vcm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_p NULLP EN_B vcm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_n NULLN EN_B vcm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
* Estimated at 0.1 fF a micrometre of route until the block is drawn
cwire_inp INP VSS 3f
cwire_inn INN VSS 3f
cwire_gate_1 gate_1 VSS 2f
cwire_gate_2 gate_2 VSS 2f
cwire_x_1 x_1 VSS 3f
cwire_x_2 x_2 VSS 3f
cwire_sink_1 sink_1 VSS 2f
cwire_sink_2 sink_2 VSS 2f
cwire_pair_1 pair_1 VSS 1f
cwire_pair_2 pair_2 VSS 1f
cwire_source_n source_n VSS 2f
cwire_source_p source_p VSS 2f
cwire_top_n top_n VSS 2f
cwire_top_p top_p VSS 2f
cwire_int_p int_p VSS 10f
cwire_int_n int_n VSS 10f
cwire_nullp NULLP VSS 5f
cwire_nulln NULLN VSS 5f
cwire_vcm vcm VSS 10f
cwire_bias_p bias_p VSS 10f
cwire_ph1 PH1 VSS 5f
cwire_ph1_b PH1_B VSS 5f
cwire_ph2 PH2 VSS 5f
cwire_ph2_b PH2_B VSS 5f
.ends nuller
