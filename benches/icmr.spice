lepbridgeamp input range as a gain-1 follower
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/open_loop.spice

* SOURCES
vdd vdd 0 {vdd}
vbridge bridge 0 0.45
vtm1 tm1_drive 0 0
vtm0 tm0_drive 0 0
vgain1 gain1_drive 0 0
vgain0 gain0_drive 0 0
vphi phi_drive 0 0
vsample sample_drive 0 0
ven en_drive 0 0

* TESTER FORCE
* TEST is held at 0.6 V throughout. It is high impedance in TM 00, and in TM 10 it reads
* one tail unit, which scales the tail's loss in the OTA's supply current.
vforce force 0 0.6
rforce force test 1

* The post script reads the sweep, then the probe runs at the three levels it names,
* then the monitor operating point.
.control
save v(out) v(inp) v(fb) v(inn) v(vdd) v(test) i(vprobe) i(vsupply_ota) i(vforce)
dc vbridge 0.2 0.7 0.01
let supply = i(vsupply_ota)
write icmr.raw v(out) v(inp) supply
set appendwrite
foreach level 0.2 0.45 0.7
  alter vbridge dc = $level
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 10 1g
  write icmr.raw v(fb) v(inn) i(vprobe)
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 10 1g
  write icmr.raw v(fb) v(inn) i(vprobe)
end
alter @vprobe[acmag] = 0
alter vbridge dc = 0.45
op
let high = v(vdd)
set high = $&high
alter vtm1 dc = $high
op
* the tester load of the fixture takes its share of the monitor current
let monitor = i(vforce) + v(test) / 1e6
write icmr.raw monitor
.endc
.end
