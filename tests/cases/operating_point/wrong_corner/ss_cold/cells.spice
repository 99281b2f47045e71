* The small extracted cells without M7C
.subckt ladder VDD VSS OUT REF FB
X0 first INP tail well sky130_fd_pr__pfet_01v8 w=10 l=0.3
.ends ladder

.subckt ota VDD VSS INP INN OUT VBP VCP BUF BUF_B PD IMON
X0 first INP tail well sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.3
X1 tail INP First well sky130_fd_pr__pfet_01v8 w=10 l=0.3
X2 mirror INN tail well sky130_fd_pr__pfet_01v8 w=10 l=0.3
X3 tail INN mirror well sky130_fd_pr__pfet_01v8 w=10 l=0.3
X4 VSS mirror mirror VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X5 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X6 first mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X7 VSS mirror first VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X8 VDD VBP tail VDD sky130_fd_pr__pfet_01v8 w=20 l=1
X9 tail VBP VDD VDD sky130_fd_pr__pfet_01v8
+ w=20 l=1
X10 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X11 vss first out vss sky130_fd_pr__nfet_01v8 w=4 l=1
X12 cascode VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
X13 VDD VBP cascode VDD sky130_fd_pr__pfet_01v8 w=20 l=1
* not key devices: buffer-mode source, monitor replica, a dummy, an nfet on the pair's nets
X16 cascode buffer_p VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
X17 IMON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1
X18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X19 first INP tail well sky130_fd_pr__nfet_01v8 w=10 l=0.3
X20 OUT zero VSS sky130_fd_pr__res_high_po_2p85 l=21.2
X21 first zero sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
Cw0 first OUT 1.2e-15
.ends ota
