.subckt ladder VDD VSS OUT REF FB GAIN1 GAIN0 BUF BUF_B

* RESISTOR LADDER
* 10.0 kOhm at tt 27 C, 246 um^2 body for 0.13 % mismatch a unit
* Body pin on VSS, the substrate under the poly
XR1 REF  TAP1 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR2 TAP1 TAP2 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR3 TAP2 TAP3 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR4 TAP3 TAP4 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR5 TAP4 TAP5 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR6 TAP5 TAP6 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR7 TAP6 TAP7 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
XR8 TAP7 OUT  VSS sky130_fd_pr__res_high_po w=2.85 l=86.5

* TAP GATES
* nfet 917 ohm at 0.7 V, ss -40 C, 1.62 V
* pfet minimum, off below 1 V at ss -40 C
XN1 OUT  SEL1 FB VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XP1 OUT  SEL1_B FB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 TAP4 SEL2 FB VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XP2 TAP4 SEL2_B FB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4 TAP2 SEL4 FB VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XP4 TAP2 SEL4_B FB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN8 TAP1 SEL8 FB VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XP8 TAP1 SEL8_B FB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DECODER
* Minimum size throughout, a gain change may take 1 us

* Gain code inverters
XGAIN1_P GAIN1_B GAIN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGAIN1_N GAIN1_B GAIN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGAIN0_P GAIN0_B GAIN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGAIN0_N GAIN0_B GAIN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gain 1 select, AOI21 of BUF or both codes low
XSEL1_PA SEL1_PULLUP GAIN1_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL1_PB SEL1_PULLUP GAIN0_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL1_PC SEL1_B BUF SEL1_PULLUP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL1_NA SEL1_B GAIN1_B SEL1_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL1_NB SEL1_STACK GAIN0_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL1_NC SEL1_B BUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL1_P SEL1 SEL1_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL1_N SEL1 SEL1_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gain 2 select, NAND3 of BUF_B, GAIN1_B, GAIN0
XSEL2_PA SEL2_B BUF_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL2_PB SEL2_B GAIN1_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL2_PC SEL2_B GAIN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL2_NA SEL2_B BUF_B SEL2_STACK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL2_NB SEL2_STACK1 GAIN1_B SEL2_STACK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL2_NC SEL2_STACK2 GAIN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL2_P SEL2 SEL2_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL2_N SEL2 SEL2_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gain 4 select, NAND3 of BUF_B, GAIN1, GAIN0_B
XSEL4_PA SEL4_B BUF_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL4_PB SEL4_B GAIN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL4_PC SEL4_B GAIN0_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL4_NA SEL4_B BUF_B SEL4_STACK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL4_NB SEL4_STACK1 GAIN1 SEL4_STACK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL4_NC SEL4_STACK2 GAIN0_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL4_P SEL4 SEL4_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL4_N SEL4 SEL4_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gain 8 select, NAND3 of BUF_B, GAIN1, GAIN0
XSEL8_PA SEL8_B BUF_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL8_PB SEL8_B GAIN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL8_PC SEL8_B GAIN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL8_NA SEL8_B BUF_B SEL8_STACK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL8_NB SEL8_STACK1 GAIN1 SEL8_STACK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL8_NC SEL8_STACK2 GAIN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL8_P SEL8 SEL8_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSEL8_N SEL8 SEL8_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
* Estimated wire loads at 0.1 fF per um of route until the block is drawn
* FB 100 um to the OTA, taps 60 um to the gates, OUT and REF 150 um
Cwire_fb FB VSS 10f
Cwire_tap1 TAP1 VSS 6f
Cwire_tap2 TAP2 VSS 6f
Cwire_tap4 TAP4 VSS 6f
Cwire_out OUT VSS 15f
Cwire_ref REF VSS 15f

.ends ladder
