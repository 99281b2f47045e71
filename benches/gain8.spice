lepbridgeamp gain error at gain 8
.include $ROOT/spice/lepbridgeamp.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/top_cell.spice

* SOURCES
vdd vdd 0 {vdd}
vbridge bridge 0 0.55
vtm1 tm1_drive 0 0
vtm0 tm0_drive 0 0
vgain1 gain1_drive 0 {vdd}
vgain0 gain0_drive 0 {vdd}
vchop chop_drive 0 0
vclk clk_drive 0 0

.control
op
let in_low = v(inp)
let out_low = v(out)
alter vbridge dc = 0.65
op
let error = 100 * ((v(out) - op1.out_low) / (v(inp) - op1.in_low) / 8 - 1)
echo "error_pct = $&error"
.endc
.end
