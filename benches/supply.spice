lepbridgeamp supply current in normal operation
.include $ROOT/spice/lepbridgeamp.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/top_cell.spice

* SOURCES
vdd vdd 0 {vdd}
vbridge bridge 0 0.6
vtm1 tm1_drive 0 0
vtm0 tm0_drive 0 0
vgain1 gain1_drive 0 {vdd}
vgain0 gain0_drive 0 {vdd}
vchop chop_drive 0 0
vclk clk_drive 0 0

.control
save i(vdd)
tran 10n 20u
let supply = -1e6 * i(vdd)
meas tran current avg supply from=15u to=20u
echo "idd_ua = $&current"
.endc
.end
