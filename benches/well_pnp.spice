lepbridgeamp vertical PNP of the forward-biased pair well
.include $ROOT/spice/lepbridgeamp.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/top_cell.spice

* SOURCES
* Gain 1 at the top of the input range, where the tail node and the well's forward bias are highest
vdd vdd 0 {vdd}
vbridge bridge 0 0.7
vtm1 tm1_drive 0 0
vtm0 tm0_drive 0 0
vgain1 gain1_drive 0 0
vgain0 gain0_drive 0 0
vchop chop_drive 0 0
vclk clk_drive 0 0

* PARASITIC PNP
* The pair's p+ sources (emitter), its n-well (base) and the substrate (collector), outside the
* signal path. Eight sources of 34.8 um^2 make 278 um^2, 24 emitters of 3.4 x 3.4 um.
vemitter emitter 0 0
vbase base 0 0
vcollector collector 0 0
xpnp collector base emitter sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=24

.control
op
let tail = v(xchip.xota.tail)
let well = v(xchip.xota.well)
let forward = 1000 * (tail - well)
echo "well_forward_mv = $&forward"
set tail_level = $&tail
set well_level = $&well
alter vemitter dc = $tail_level
alter vbase dc = $well_level
op
* share of the 30 uA tail that leaves through the substrate
let collector = i(vcollector)
let share = 100 * collector / 30e-6
let collector_na = 1e9 * collector
echo "collector_na = $&collector_na"
echo "tail_share_pct = $&share"
.endc
.end
