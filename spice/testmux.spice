.subckt testmux VDD VSS TM1 TM0 INP REF INP_INT OUT IMON TEST PD PD_B BUF BUF_B MON

* INPUT INVERTERS
* Logic pfets are 0.25 um long because at 0.15 um they leak up to 200 nA per um at ff 125 C.
xtm1_p tm1_b TM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switching point 0.72 V at ss -40 C, 1.62 V
xtm1_n tm1_b TM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
xtm0_p tm0_b TM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtm0_n tm0_b TM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DECODER
* PD for code 11
xpd_nand_p1 pd_nand TM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parallel pull-up matches the inverters
xpd_nand_p0 pd_nand TM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_nand_n1 pd_nand TM1 pd_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pull-down, twice the inverter width
xpd_nand_n0 pd_stack TM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* BUF for code 01
xbuf_nand_p1 buf_nand tm1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_nand_p0 buf_nand TM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_nand_n1 buf_nand tm1_b buf_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_nand_n0 buf_stack TM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Monitor select for code 10
xmonitor_nand_p1 monitor_nand TM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmonitor_nand_p0 monitor_nand tm0_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmonitor_nand_n1 monitor_nand TM1 monitor_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmonitor_nand_n0 monitor_stack tm0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PD DRIVERS
* PD_B is driven from its own inverter pair so that PD and PD_B switch together.
xpd_mid_p pd_mid pd_nand VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ predriver for PD_B
xpd_mid_n pd_mid pd_nand VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_p PD pd_nand VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sub-ns edge into 80 fF at ss -40 C, 1.62 V
xpd_n PD pd_nand VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_b_p PD_B pd_mid VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_b_n PD_B pd_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BUF DRIVERS
* BUF and BUF_B also drive the select gates below, about 300 fF in all on BUF.
xbuf_mid_p buf_mid buf_nand VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ predriver for BUF_B
xbuf_mid_n buf_mid buf_nand VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_p BUF buf_nand VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ about 1 ns edge into 300 fF at ss -40 C, 1.62 V
xbuf_n BUF buf_nand VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_b_p BUF_B buf_mid VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ about 1 ns edge into 200 fF at ss -40 C, 1.62 V
xbuf_b_n BUF_B buf_mid VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MONITOR DRIVER
* MON also tells the sequencer that TM 10 ignores CHOP
xmonitor_p MON monitor_nand VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the small IMON gate and one cell input
xmonitor_n MON monitor_nand VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT SELECT GATES
* INP gate, on unless BUF
xinp_n INP BUF_B INP_INT VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 500 ohm at 0.7 V, ss -40 C, 1.62 V
xinp_p INP BUF INP_INT VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ half the nfet width, as it is off over 0.2 to 0.7 V at ss
* REF gate, on in BUF
xref_n REF BUF INP_INT VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref_p REF BUF_B INP_INT VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TEST GATES
* OUT and IMON stay between 0.5 and 0.7 V when selected, where a pfet does not conduct at ss.
* Both gates are therefore nfets alone, which also keeps the n-well junction leakage off TEST.
* OUT gate, four units of 16 um give 160 ohm at 0.7 V, ss -40 C, 1.62 V
xout_n1 OUT BUF TEST VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xout_n2 OUT BUF TEST VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xout_n3 OUT BUF TEST VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xout_n4 OUT BUF TEST VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* IMON gate, 420 ohm at 0.6 V, ss -40 C, 1.62 V
* Widths of 3 to 5 um leak five to thirteen times more with IMON at VDD at ff 125 C, so 8 um is used.
ximon_n IMON MON TEST VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRE LOADS
* Estimated at 0.1 fF per um of route until the block is drawn
cwire_test TEST VSS 20f
cwire_inp_int INP_INT VSS 10f
cwire_out OUT VSS 15f
cwire_imon IMON VSS 10f
cwire_mon MON VSS 20f
cwire_pd PD VSS 30f
cwire_pd_b PD_B VSS 30f
cwire_buf BUF VSS 30f
cwire_buf_b BUF_B VSS 30f

.ends testmux
