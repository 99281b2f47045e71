.subckt bias VDD VSS IBIAS PD PD_B VBP VCP

* INPUT DIODE
* Both gates sit on the pin, so the bench current finds a path to VSS even with VDD at 0
xin_top IBIAS IBIAS in_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ self-cascode top, 16x the bottom's W/L
xin_bot in_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pin near 1.0 V at every corner

* MIRROR GATE SWITCH
* Power-down parts the mirror gates from the pin and grounds them, so no mirror draws from VDD
xgate_n IBIAS PD_B gate VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes no current, size is not critical
xgate_p IBIAS PD gate VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ carries the 1.0 V pin level at 1.62 V
xgate_off gate PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBP BRANCH
xsink_p_top VBP gate sink_p_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy of the input diode
xsink_p_bot sink_p_mid gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ unit of every OTA current source, weak inversion

* VCP BRANCH
* The resistor drop sets VSD of M7, because the diode is a replica of M7C at its density
xdrop VDD vcp_top VSS sky130_fd_pr__res_high_po w=2.85 l=173  $ 20 kOhm, 0.2 V at 10 uA
xcascode vcp_top VCP VCP VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ one unit of M7C
xsink_c VCP gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ plain long sink, VCP near 0.35 V at ss -40 C

* POWER-DOWN PULL-UPS
xoff_vbp VBP PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vcp VCP PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
* Estimated at 0.1 fF a micrometre of route until the block is drawn
cwire_vbp VBP VSS 30f
cwire_vcp VCP VSS 30f
cwire_gate gate VSS 10f
.ends bias
