lepbridgeamp power-up with CHOP tied to VDD and CLK running
.include $ROOT/spice/lepbridgeamp.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/top_cell.spice

* SOURCES
* VDD ramps from 0 in 10 us, at gain 8 with the bridge at REF. CHOP and both GAIN pins are tied to
* VDD, as a board strap would hold them, and CLK runs at 8 MHz from 0.1 us with its high level on
* VDD, as a host clock powered from the same rail would.
vdd vdd 0 pwl(0 0 10u {vdd})
vbridge bridge 0 0.6
vtm1 tm1_drive 0 0
vtm0 tm0_drive 0 0
vgain1 gain1_drive vdd 0
vgain0 gain0_drive vdd 0
vchop chop_drive vdd 0
vclock clock 0 pulse(0 1 0.1u 2n 2n 60.5n 125n)
bclk clk_drive 0 v = v(vdd) * v(clock)

* ACCURACY
* As the top bench, whose chopped part counts right at these settings
.options reltol=1e-4 vntol=1e-5 klu

.control
save v(out) v(ref) v(vdd) v(clk) v(xchip.phi) v(xchip.sample_seq) v(xchip.en_seq)
tran 2n 60u 0 20n
write power_up.raw v(out) v(ref) v(vdd) v(clk) v(xchip.phi) v(xchip.sample_seq) v(xchip.en_seq)
.endc
.end
