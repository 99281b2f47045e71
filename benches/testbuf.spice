lepbridgeamp buffer test mode into the tester load
.include $ROOT/spice/lepbridgeamp.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/top_cell.spice

* SOURCES
* The bridge sits away from REF at gain 8, so a wrong input or tap shows at TEST
vdd vdd 0 {vdd}
vbridge bridge 0 0.65
vtm1 tm1_drive 0 0
vtm0 tm0_drive 0 pwl(0 0 5u 0 5.01u {vdd})
vgain1 gain1_drive 0 {vdd}
vgain0 gain0_drive 0 {vdd}
vchop chop_drive 0 0
vclk clk_drive 0 0

.control
save v(out) v(test)
tran 10n 30u
let difference = abs(v(test) - v(out))
meas tran worst max difference from=25u to=30u
let error = 1000 * worst
echo "error_mv = $&error"
.endc
.end
