lepbridgeamp whole circuit in the chopped mode with the sequencer as transistors
.include $ROOT/spice/lepbridgeamp.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/top_cell.spice

* SEQUENCE
* Gain 8 with the bridge at REF. CLK starts at 11 us with CHOP low. CHOP rises at 12 us and the
* nulling loop settles from a preset 4 mV away from its null. CLK runs at 4 MHz from 37 us and
* at 10 MHz from 43 us, then at 8 MHz again from 47 us, when gain 4 takes a 50 mV input step
* from 47.6 to 49 us. From 50.4 us gain 1 takes INP to 0.2 V and, from 60.4 us, to 0.7 V. TM 01
* reads the chopped offset on TEST from 70.4 us. CLK stops at 84.375 us and CHOP falls within one
* cycle, then TM 00 and gain 8 return with the bridge at REF. The times below are read back by
* the post script.
vdd vdd 0 pwl(0 0 8u {vdd})
vbridge bridge 0 pwl(0 0.6 47.6u 0.6 47.61u 0.65 49u 0.65 49.01u 0.6 50.4u 0.6 50.41u 0.2 60.4u 0.2 60.41u 0.7 85.4u 0.7 85.41u 0.6)
vgain1 gain1_drive 0 pwl(0 {vdd} 50.4u {vdd} 50.41u 0 85.4u 0 85.41u {vdd})
vgain0 gain0_drive 0 pwl(0 {vdd} 47u {vdd} 47.01u 0 85.4u 0 85.41u {vdd})
vtm1 tm1_drive 0 0
vtm0 tm0_drive 0 pwl(0 0 70.4u 0 70.41u {vdd} 85.4u {vdd} 85.41u 0)
vchop chop_drive 0 pwl(0 0 12.03u 0 12.032u {vdd} 84.435u {vdd} 84.437u 0)

* CLOCK
* Four pulse trains in series, each with its number of pulses, so only one runs at a time.
* Edges are 2 ns, and each train's rising edges fall on whole periods from its start.
vclk8a clk_drive clk_a pulse(0 {vdd} 11u 2n 2n 60.5n 125n 208)
vclk4 clk_a clk_b pulse(0 {vdd} 37u 2n 2n 123n 250n 24)
vclk10 clk_b clk_c pulse(0 {vdd} 43u 2n 2n 48n 100n 40)
vclk8b clk_c 0 pulse(0 {vdd} 47u 2n 2n 60.5n 125n 299)

* INTEGRATOR PRESET
* From just before CHOP rises until EN has risen, bench switches hold the integrator's outputs
* 40 mV apart about its common-mode level: ten times 4 mV, 3 sigma of the raw offset, at the aux
* pair's gm ratio. The loop then nulls that error as it would a real offset.
bpreset_p preset_p 0 v = v(xchip.xnuller.vcm) + 0.02
bpreset_n preset_n 0 v = v(xchip.xnuller.vcm) - 0.02
vpreset_on preset_on 0 pwl(0 0 11.9u 0 11.91u 1 12.32u 1 12.33u 0)
spreset_p xchip.xnuller.int_p preset_p preset_on 0 preset_switch
spreset_n xchip.xnuller.int_n preset_n preset_on 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=10 roff=1e14

* ACCURACY
* reltol keeps OUT within about 60 uV, 8 uV at the input at gain 8. The post script checks
* every PHI and SAMPLE edge against CLK, so a miscount of the cells fails the run.
.options reltol=1e-4 vntol=1e-6 klu

.control
save v(out) v(inp) v(ref) v(test) v(clk) i(vdd) v(xchip.phi) v(xchip.sample_seq) v(xchip.en_seq)
tran 2n 92.4u 0 10n
write top_chop.raw v(out) v(inp) v(ref) v(test) v(clk) i(vdd) v(xchip.phi) v(xchip.sample_seq) v(xchip.en_seq)
.endc
.end
