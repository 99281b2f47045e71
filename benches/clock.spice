lepbridgeamp whole circuit clocked at the datasheet's CLK limits, with the sequencer as transistors
.include $ROOT/spice/lepbridgeamp.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/top_cell.spice

* SOURCES
* Gain 8 with the bridge at REF in TM 00. CHOP rises at 0.5 us, while CLK already runs, so the
* entry also takes slow edges.
vdd vdd 0 {vdd}
vbridge bridge 0 0.6
vtm1 tm1_drive 0 0
vtm0 tm0_drive 0 0
vgain1 gain1_drive 0 {vdd}
vgain0 gain0_drive 0 {vdd}
vchop chop_drive 0 pwl(0 0 0.5u 0 0.502u {vdd})

* CLOCK
* Two pulse trains in series at the datasheet's limits of CLK, edges of 20 ns, 26 cycles at 4 MHz
* with 60% duty from 0.2 us and 24 at 10 MHz with 40% duty from 6.7 us, each duty read at the
* middle of the swing. The record ends with the last cycle at 9.1 us.
vclk4 clk_drive clk_a pulse(0 {vdd} 0.2u 20n 20n 130n 250n 26)
vclk10 clk_a 0 pulse(0 {vdd} 6.7u 20n 20n 20n 100n 24)

* ACCURACY
* chgtol 1e-15 brings the cells' inner nodes, which hold about 1 fC, under the truncation test, at
* twice the time points of the default. At these settings ngspice still flips a flop now and then
* while CLK ramps slowly, with the flop's clock and reset pins steady, and the count goes wrong.
* A deck of the chopper driver and the sequencer alone counts right at every corner at trtol 1 or at
* a tenth of the reltol, for 1.4 to 1.8 times the CPU, which CI's time does not allow here
* (doc/failures.md, Sequencer cleared by slow CLK edges in ngspice).
.options reltol=1e-4 vntol=1e-5 chgtol=1e-15 klu

.control
save v(clk) v(xchip.clk_seq) v(xchip.phi) v(xchip.sample_seq) v(xchip.en_seq)
tran 2n 9.1u 0 20n
write clock.raw v(clk) v(xchip.clk_seq) v(xchip.phi) v(xchip.sample_seq) v(xchip.en_seq)
.endc
.end
