.subckt ota VDD VSS INP INN OUT VBP VCP BUF BUF_B PD IMON NULLP NULLN

* TAIL
* Sizes of this block are from doc/sizing.md
xm5_1 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ bias unit, three for 30 uA
xm5_2 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm5_3 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* INPUT PAIR
* M1 takes INP and drives the output side, so the inverting input is M2 on the mirror diode
xm1_1 first INP tail well sky130_fd_pr__pfet_01v8 w=120 l=0.3 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ L and W from the headroom table
xm1_2 first INP tail well sky130_fd_pr__pfet_01v8 w=120 l=0.3 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm1_3 first INP tail well sky130_fd_pr__pfet_01v8 w=120 l=0.3 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm1_4 first INP tail well sky130_fd_pr__pfet_01v8 w=120 l=0.3 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm2_1 mirror INN tail well sky130_fd_pr__pfet_01v8 w=120 l=0.3 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm2_2 mirror INN tail well sky130_fd_pr__pfet_01v8 w=120 l=0.3 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm2_3 mirror INN tail well sky130_fd_pr__pfet_01v8 w=120 l=0.3 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm2_4 mirror INN tail well sky130_fd_pr__pfet_01v8 w=120 l=0.3 ad=34.8 as=34.8 pd=240.58 ps=240.58

* WELL BIAS
* The pair's own n-well sits 2/11 (0.18) of the tail voltage below the tail node. The forward
* bias lowers VSG1 by up to 0.09 V at ss -40 C, and falls with the tail voltage at the low end.
* Eleven equal straight segments of 91 kOhm joined in metal, two above the well and nine below.
xwell_top_1 tail well_top VSS sky130_fd_pr__res_high_po w=0.35 l=97  $ 91 kOhm, 1 MOhm in all
xwell_top_2 well_top well VSS sky130_fd_pr__res_high_po w=0.35 l=97
xwell_bottom_1 well well_bottom_1 VSS sky130_fd_pr__res_high_po w=0.35 l=97  $ 1.3 uA from the tail
xwell_bottom_2 well_bottom_1 well_bottom_2 VSS sky130_fd_pr__res_high_po w=0.35 l=97
xwell_bottom_3 well_bottom_2 well_bottom_3 VSS sky130_fd_pr__res_high_po w=0.35 l=97
xwell_bottom_4 well_bottom_3 well_bottom_4 VSS sky130_fd_pr__res_high_po w=0.35 l=97
xwell_bottom_5 well_bottom_4 well_bottom_5 VSS sky130_fd_pr__res_high_po w=0.35 l=97
xwell_bottom_6 well_bottom_5 well_bottom_6 VSS sky130_fd_pr__res_high_po w=0.35 l=97
xwell_bottom_7 well_bottom_6 well_bottom_7 VSS sky130_fd_pr__res_high_po w=0.35 l=97
xwell_bottom_8 well_bottom_7 well_bottom_8 VSS sky130_fd_pr__res_high_po w=0.35 l=97
xwell_bottom_9 well_bottom_8 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=97
xwell_bypass well tail sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ keeps the well with the tail on a falling edge, bottom plate on the tail

* AUXILIARY PAIR
* Nulling input of the chopped mode. NULLP acts as a second non-inverting input, scaled by
* gm_aux/gm1 = 1/10: one tenth of a pair side at the pair's current density. Its gates sit at
* the nuller's output level, well below INP, so it needs no forward well bias and its n-well
* is tied to its own common source. Junction areas and perimeters are those of the drawing,
* where each unit is eight fingers of 3 um and M5A four of 6 um, with shared columns.
xm5a aux_tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ 3 uA, 0.3 of a tail unit
xm1a_1 first NULLP aux_tail aux_tail sky130_fd_pr__pfet_01v8 w=24 l=0.3 ad=3.48 as=3.48 pd=26.32 ps=26.32  $ two 24/0.3 units a side, 1.5 uA
xm1a_2 first NULLP aux_tail aux_tail sky130_fd_pr__pfet_01v8 w=24 l=0.3 ad=3.48 as=3.48 pd=26.32 ps=26.32
xm2a_1 mirror NULLN aux_tail aux_tail sky130_fd_pr__pfet_01v8 w=24 l=0.3 ad=3.48 as=3.48 pd=26.32 ps=26.32
xm2a_2 mirror NULLN aux_tail aux_tail sky130_fd_pr__pfet_01v8 w=24 l=0.3 ad=3.48 as=3.48 pd=26.32 ps=26.32

* MIRROR LOAD
xm3_1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ load unit, density of M6
xm3_2 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3_3 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4_1 first mirror VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4_2 first mirror VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4_3 first mirror VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT STAGE
xm6_1 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ eighteen load units, 90 uA, VGS6 = VGS3
xm6_2 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6_3 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6_4 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6_5 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6_6 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6_7 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6_8 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6_9 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6_10 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6_11 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6_12 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6_13 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6_14 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6_15 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6_16 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6_17 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6_18 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_1 cascode VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ bias unit, nine for 90 uA
xm7_2 cascode VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm7_3 cascode VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm7_4 cascode VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm7_5 cascode VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm7_6 cascode VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm7_7 cascode VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm7_8 cascode VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm7_9 cascode VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm7c_1 OUT VCP cascode VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ cascode unit, replica in bias sets VSD7
xm7c_2 OUT VCP cascode VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7c_3 OUT VCP cascode VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7c_4 OUT VCP cascode VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7c_5 OUT VCP cascode VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7c_6 OUT VCP cascode VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7c_7 OUT VCP cascode VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7c_8 OUT VCP cascode VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7c_9 OUT VCP cascode VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58

* COMPENSATION
xrz OUT zero VSS sky130_fd_pr__res_high_po w=2.85 l=21.2  $ 2.56 kOhm, LHP zero at twice GBW
xcc_1 first zero sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ four 0.5 pF units, 2 pF, bottom plate on the Rz side
xcc_2 first zero sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcc_3 first zero sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcc_4 first zero sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* BUFFER MODE
* M7B and M6B add 50 uA so M6 keeps its density in the mode that reads the offset,
* and Cc2 slows the loop for the 50 pF tester load
xm7b_1 cascode buffer_p VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ bias unit, five for 50 uA
xm7b_2 cascode buffer_p VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm7b_3 cascode buffer_p VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm7b_4 cascode buffer_p VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm7b_5 cascode buffer_p VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm6b_1 OUT buffer_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ load unit, ten for 50 uA
xm6b_2 OUT buffer_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6b_3 OUT buffer_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6b_4 OUT buffer_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6b_5 OUT buffer_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6b_6 OUT buffer_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6b_7 OUT buffer_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6b_8 OUT buffer_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6b_9 OUT buffer_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6b_10 OUT buffer_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbuffer_p_on_n VBP BUF buffer_p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ carries no current
xbuffer_p_on_p VBP BUF_B buffer_p VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ passes VBP near 0.5 V at 1.62 V
xbuffer_p_off buffer_p BUF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_n_on_n first BUF buffer_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a few kOhm into the gates of M6B, pole far above the 5 MHz crossover
xbuffer_n_on_p first BUF_B buffer_n VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffer_n_off buffer_n BUF_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrz2 OUT zero2 VSS sky130_fd_pr__res_high_po w=2.85 l=21.2  $ same zero as Rz
xcc2_1 switched2 zero2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ ten 0.5 pF units, 5 pF, bottom plate on the Rz2 side
xcc2_2 switched2 zero2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcc2_3 switched2 zero2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcc2_4 switched2 zero2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcc2_5 switched2 zero2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcc2_6 switched2 zero2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcc2_7 switched2 zero2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcc2_8 switched2 zero2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcc2_9 switched2 zero2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcc2_10 switched2 zero2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcc2_on_n switched2 BUF first VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 500 ohm at 0.7 V, ss -40 C
xcc2_on_p switched2 BUF_B first VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MONITOR REPLICA
xm5r IMON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ one tail unit, 10 uA to the tester

* POWER-DOWN
xoff_first first PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota
