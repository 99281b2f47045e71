lepbridgeamp whole circuit through every GAIN and TM code, then the chopped mode with the sequencer as transistors
.include $ROOT/spice/lepbridgeamp.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/top_cell.spice

* SEQUENCE WITH CHOP = 0
* Each GAIN code holds two bridge states (REF - 50 mV, REF + 50 mV) for 10 us each,
* from 20 us. TM then walks 01 (offset read), 10 (monitor), 11 (power-down) and 00.
* Edges are 10 ns. The post script keeps its own copy of the times below, and a test checks
* that the chopped part's windows still match them.
*
* CHOPPED SEQUENCE
* From 185 us, gain 8 with the bridge at REF. The noise bench's operating point is this state, and
* the post script reads its nets at 187.9 us for runs/noise-point.md. CLK starts at 188 us with
* CHOP low. CHOP rises at 189 us and the nulling loop settles from a preset 4 mV away from its
* null. CLK runs at 4 MHz from 214 us and at 10 MHz from 220 us, then at 8 MHz again from 222.4 us,
* when gain 4 takes a 50 mV input step from 223 to 224.4 us. From 225.8 us gain 1 takes INP to
* 0.2 V and, from 235.8 us, to 0.7 V. TM 01 reads the chopped offset on TEST from 245.8 us. CLK
* stops at 259.775 us and CHOP falls within one cycle, then TM 00 and gain 8 return with the
* bridge at REF. This part runs in the same bench so that signoff starts it with the first rows.
vdd vdd 0 pwl(0 0 10u {vdd})
vbridge bridge 0 pwl(0 0.55
+ 30u 0.55 30.01u 0.65 40u 0.65 40.01u 0.55
+ 50u 0.55 50.01u 0.65 60u 0.65 60.01u 0.55
+ 70u 0.55 70.01u 0.65 80u 0.65 80.01u 0.55
+ 90u 0.55 90.01u 0.65
+ 185u 0.65 185.01u 0.6
+ 223u 0.6 223.01u 0.65 224.4u 0.65 224.41u 0.6 225.8u 0.6 225.81u 0.2
+ 235.8u 0.2 235.81u 0.7 260.8u 0.7 260.81u 0.6)
vgain0 gain0_drive 0 pwl(0 0 40u 0 40.01u {vdd} 60u {vdd} 60.01u 0 80u 0 80.01u {vdd}
+ 222.4u {vdd} 222.41u 0 260.8u 0 260.81u {vdd})
vgain1 gain1_drive 0 pwl(0 0 60u 0 60.01u {vdd} 225.8u {vdd} 225.81u 0 260.8u 0 260.81u {vdd})
vtm0 tm0_drive 0 pwl(0 0 100u 0 100.01u {vdd} 125u {vdd} 125.01u 0 135u 0 135.01u {vdd} 155u {vdd} 155.01u 0
+ 245.8u 0 245.81u {vdd} 260.8u {vdd} 260.81u 0)
vtm1 tm1_drive 0 pwl(0 0 125u 0 125.01u {vdd} 155u {vdd} 155.01u 0)
vchop chop_drive 0 pwl(0 0 189.03u 0 189.032u {vdd} 259.835u {vdd} 259.837u 0)

* TESTER FORCE
* The tester holds TEST at 0.6 V while it reads the monitor current
vforce force 0 0.6
vforce_on force_on 0 pwl(0 0 126u 0 126.01u 1 134u 1 134.01u 0)
sforce force test force_on 0 tester_relay
.model tester_relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

* CLOCK
* Four pulse trains in series, each with its number of pulses, so only one runs at a time, and
* each train's rising edges fall on whole periods from its start. Edges are 2 ns. Bench clock
* runs CLK at the datasheet's limits of edge and duty, which need numerics of their own.
vclk8a clk_drive clk_a pulse(0 {vdd} 188u 2n 2n 60.5n 125n 208)
vclk4 clk_a clk_b pulse(0 {vdd} 214u 2n 2n 123n 250n 24)
vclk10 clk_b clk_c pulse(0 {vdd} 220u 2n 2n 48n 100n 24)
vclk8b clk_c 0 pulse(0 {vdd} 222.4u 2n 2n 60.5n 125n 299)

* INTEGRATOR PRESET
* From just before CHOP rises until EN has risen, bench switches hold the integrator's outputs
* 40 mV apart about its common-mode level: ten times 4 mV, 3 sigma of the raw offset, at the aux
* pair's gm ratio. The loop then nulls that error as it would a real offset.
bpreset_p preset_p 0 v = v(xchip.xnuller.vcm) + 0.02
bpreset_n preset_n 0 v = v(xchip.xnuller.vcm) - 0.02
vpreset_on preset_on 0 pwl(0 0 188.9u 0 188.91u 1 189.32u 1 189.33u 0)
spreset_p xchip.xnuller.int_p preset_p preset_on 0 preset_switch
spreset_n xchip.xnuller.int_n preset_n preset_on 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=10 roff=1e14

* ACCURACY
* reltol keeps OUT within about 60 uV, 8 uV at the input at gain 8. The post script checks
* every PHI and SAMPLE edge against CLK, so a miscount of the cells fails the run. vntol 1e-5
* saved 3% of the time at ff_cold and moved each microvolt figure by at most 0.06 uV.
.options reltol=1e-4 vntol=1e-5 klu

.control
save v(out) v(inp) v(ref) v(test) v(ibias) i(vdd) i(vforce) v(clk) v(xchip.clk_seq) v(xchip.phi) v(xchip.sample_seq) v(xchip.en_seq)
+ v(xchip.inn) v(xchip.inp_int) v(xchip.vbp) v(xchip.vcp) v(xchip.nullp) v(xchip.nulln)
tran 2n 267.8u 0 20n
write top.raw v(out) v(inp) v(ref) v(test) v(ibias) i(vdd) i(vforce) v(clk) v(xchip.clk_seq) v(xchip.phi) v(xchip.sample_seq) v(xchip.en_seq)
+ v(xchip.inn) v(xchip.inp_int) v(xchip.vbp) v(xchip.vcp) v(xchip.nullp) v(xchip.nulln)
.endc
.end
