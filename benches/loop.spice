lepbridgeamp loop gain at gains 1, 2, 4 and 8, with the nulling loop off and on
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/open_loop.spice

* SOURCES
* The first pass has the nuller disabled, as with CHOP = 0. The second holds the chopper in
* its first phase with the hold switch closed and EN high, so the nuller's input capacitance
* and its integrator load the loop as in the chopped mode.
vdd vdd 0 {vdd}
vbridge bridge 0 0.6
vtm1 tm1_drive 0 0
vtm0 tm0_drive 0 0
vgain1 gain1_drive 0 0
vgain0 gain0_drive 0 0
vphi phi_drive 0 0
vsample sample_drive 0 0
ven en_drive 0 0

.control
op
let high = v(vdd)
set high = $&high
save v(fb) v(inn) i(vprobe)
set appendwrite
foreach enable 0 1
  if $enable = 1
    alter vsample dc = $high
    alter ven dc = $high
  end
  foreach code 00 01 10 11
    if $code = 00
      alter vgain1 dc = 0
      alter vgain0 dc = 0
    end
    if $code = 01
      alter vgain1 dc = 0
      alter vgain0 dc = $high
    end
    if $code = 10
      alter vgain1 dc = $high
      alter vgain0 dc = 0
    end
    if $code = 11
      alter vgain1 dc = $high
      alter vgain0 dc = $high
    end
    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 40 10 1g
    write loop.raw v(fb) v(inn) i(vprobe)
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 40 10 1g
    write loop.raw v(fb) v(inn) i(vprobe)
  end
end
.endc
.end
