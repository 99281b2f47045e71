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
* The configuration sets KLU for every run, and ngspice has no .noise with KLU. With the sparse
* solver the operating point at ss_hot converged only by the transient fallback, which left a
* floating node of the OTA's buffer-mode switches 0.16 V from its DC value. A gmin of 1e-11 S,
* ten times the default, lets gmin stepping converge at every corner.
.options sparse gmin=1e-11

.control
noise v(out) vbridge dec 20 10 1meg
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum

* OPERATING POINT
* The nets that set the bias and the signal path, for runs/noise-point.md, which compares them with
* the top bench at the same state
op
let point_out = v(out)
let point_inn = v(xchip.inn)
let point_inp_int = v(xchip.inp_int)
let point_ibias = v(ibias)
let point_vbp = v(xchip.vbp)
let point_vcp = v(xchip.vcp)
let point_nullp = v(xchip.nullp)
let point_nulln = v(xchip.nulln)
echo "point_out_v = $&point_out"
echo "point_inn_v = $&point_inn"
echo "point_inp_int_v = $&point_inp_int"
echo "point_ibias_v = $&point_ibias"
echo "point_vbp_v = $&point_vbp"
echo "point_vcp_v = $&point_vcp"
echo "point_nullp_v = $&point_nullp"
echo "point_nulln_v = $&point_nulln"
.endc
.end
