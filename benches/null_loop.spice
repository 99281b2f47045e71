lepbridgeamp nulling loop gain with the chopper held in each phase
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/chop_blocks.spice
xnuller vdd 0 inp_int inn nullp nulln vbp ph1 ph1_b ph2 ph2_b sample_held 0 en en_b nuller

* TIAN PROBE
* Between the nuller's held outputs and the aux pair's gates. The loop is differential, so both
* lines are broken, and the sources on the NULLN line face the other way, so that each run
* injects in differential mode.
vprobe_p nullp nullp_ota dc 0 ac 0
vprobe_n nulln_ota nulln dc 0 ac 0
iprobe_p 0 nullp_ota dc 0 ac 0
iprobe_n nulln_ota 0 dc 0 ac 0

* SOURCES
vdd vdd 0 {vdd}
vbridge bridge 0 0.6
vtm1 tm1_drive 0 0
vtm0 tm0_drive 0 0
vgain1 gain1_drive 0 {vdd}
vgain0 gain0_drive 0 {vdd}
vphi phi_drive 0 0
vsample sample_drive 0 {vdd}

* HOLD
* The driver opens the hold only just after SAMPLE_IN falls, so the hold is held open here
* from the bench
vsample_held sample_held 0 {vdd}
ven en_drive 0 {vdd}

.control
op
let high = v(vdd)
set high = $&high
set appendwrite
foreach level 0 $high
  alter vphi dc = $level
  alter @vprobe_p[acmag] = 1
  alter @vprobe_n[acmag] = 1
  alter @iprobe_p[acmag] = 0
  alter @iprobe_n[acmag] = 0
  ac dec 20 0.1 100meg
  write null_loop.raw v(nullp) v(nulln) v(nullp_ota) v(nulln_ota) i(vprobe_p) i(vprobe_n)
  alter @vprobe_p[acmag] = 0
  alter @vprobe_n[acmag] = 0
  alter @iprobe_p[acmag] = 1
  alter @iprobe_n[acmag] = 1
  ac dec 20 0.1 100meg
  write null_loop.raw v(nullp) v(nulln) v(nullp_ota) v(nulln_ota) i(vprobe_p) i(vprobe_n)
end
.endc
.end
