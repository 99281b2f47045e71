lepbridgeamp supply rejection at gain 8
.include $ROOT/spice/lepbridgeamp.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/top_cell.spice

* SOURCES
vdd vdd 0 dc {vdd} ac 0
vbridge bridge 0 dc 0.6 ac 0
vtm1 tm1_drive 0 0
vtm0 tm0_drive 0 0
vgain1 gain1_drive 0 {vdd}
vgain0 gain0_drive 0 {vdd}
vchop chop_drive 0 0
vclk clk_drive 0 0

.control
save v(out)
alter vbridge ac = 1
ac dec 10 10k 1meg
meas ac signal_db find vdb(out) at=100k
alter vbridge ac = 0
alter vdd ac = 1
ac dec 10 10k 1meg
meas ac supply_db find vdb(out) at=100k
let rejection = ac1.signal_db - supply_db
echo "psrr_db = $&rejection"
.endc
.end
