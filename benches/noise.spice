lepbridgeamp input noise at gain 8
.include $ROOT/spice/lepbridgeamp.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/top_cell.spice

* SOURCES
vdd vdd 0 {vdd}
vbridge bridge 0 dc 0.6 ac 1
vtm1 tm1_drive 0 0
vtm0 tm0_drive 0 0
vgain1 gain1_drive 0 {vdd}
vgain0 gain0_drive 0 {vdd}
vchop chop_drive 0 0
vclk clk_drive 0 0

* SOLVER
* The configuration sets KLU for every run, and ngspice has no .noise with KLU
.options sparse

.control
noise v(out) vbridge dec 20 10 1meg
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
