.subckt ladder VDD VSS OUT REF FB SEL1 SEL1_B SEL2 SEL2_B SEL4 SEL4_B SEL8 SEL8_B

* RESISTOR LADDER
* Eight 20 kOhm units from REF to OUT, each two equal 10 kOhm halves in series, so every
* unit has the same heads. The halves sit in common centroid (R1 at the centre, R8 at the
* ends), and a linear gradient cancels at every gain. Body pin on VSS, the substrate.
xr1a REF mid1 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5  $ 246 um^2 a half, 0.09 % mismatch a unit
xr1b mid1 tap1 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
xr2a tap1 mid2 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
xr2b mid2 tap2 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
xr3a tap2 mid3 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
xr3b mid3 tap3 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
xr4a tap3 mid4 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
xr4b mid4 tap4 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
xr5a tap4 mid5 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
xr5b mid5 tap5 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
xr6a tap5 mid6 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
xr6b mid6 tap6 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
xr7a tap6 mid7 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
xr7b mid7 tap7 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
xr8a tap7 mid8 VSS sky130_fd_pr__res_high_po w=2.85 l=86.5
xr8b mid8 OUT VSS sky130_fd_pr__res_high_po w=2.85 l=86.5

* BRIDGING CAPACITORS
* 1 pF across each unit, against about 50 fF of substrate under a unit and 0.25 pF at INN,
* keeps the divider's ratio nearly flat with frequency. Bottom plate on the REF side.
xc1 tap1 REF sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2 tap2 tap1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc3 tap3 tap2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc4 tap4 tap3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc5 tap5 tap4 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc6 tap6 tap5 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc7 tap7 tap6 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc8 OUT tap7 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* TAP GATES
* nfet about 900 ohm at 0.7 V, ss -40 C, 1.62 V; no current flows through the selected gate
* pfet minimum, off below 1 V at ss -40 C
* Two gates share each FB diffusion, so each source is half a drain, to keep the FB leakage low at 125 C
xn1 OUT SEL1 FB VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=1.595 pd=22.58 ps=11.29
xp1 OUT SEL1_B FB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xn2 tap4 SEL2 FB VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=1.595 pd=22.58 ps=11.29
xp2 tap4 SEL2_B FB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xn4 tap2 SEL4 FB VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=1.595 pd=22.58 ps=11.29
xp4 tap2 SEL4_B FB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xn8 tap1 SEL8 FB VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=1.595 pd=22.58 ps=11.29
xp8 tap1 SEL8_B FB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

.ends ladder
