lepbridgeamp input offset at gain 1
.include $ROOT/spice/lepbridgeamp.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/top_cell.spice

* SOURCES
vdd vdd 0 {vdd}
vbridge bridge 0 0.6
vtm1 tm1_drive 0 0
vtm0 tm0_drive 0 0
vgain1 gain1_drive 0 0
vgain0 gain0_drive 0 0
vchop chop_drive 0 0
vclk clk_drive 0 0

.control
op
let offset = 1000 * (v(out) - v(inp))
echo "vos_mv = $&offset"
.endc
.end
