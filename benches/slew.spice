lepbridgeamp slew rate at gain 1
.include $ROOT/spice/lepbridgeamp.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/top_cell.spice

* SOURCES
* Input steps from 0.25 to 0.65 V and back with 10 ns edges
vdd vdd 0 {vdd}
vbridge bridge 0 pwl(0 0.25 2u 0.25 2.01u 0.65 5u 0.65 5.01u 0.25 8u 0.25)
vtm1 tm1_drive 0 0
vtm0 tm0_drive 0 0
vgain1 gain1_drive 0 0
vgain0 gain0_drive 0 0
vchop chop_drive 0 0
vclk clk_drive 0 0

.control
save v(out)
tran 1n 8u
write slew.raw v(out)
.endc
.end
