lepbridgeamp loop gain in buffer test mode with the tester load
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/open_loop.spice

* SOURCES
* GAIN is left at 11, so the loop only closes at gain 1 if BUF forces the OUT tap
vdd vdd 0 {vdd}
vbridge bridge 0 0.65
vtm1 tm1_drive 0 0
vtm0 tm0_drive 0 {vdd}
vgain1 gain1_drive 0 {vdd}
vgain0 gain0_drive 0 {vdd}
vphi phi_drive 0 0
vsample sample_drive 0 0
ven en_drive 0 0

.control
save v(fb) v(inn) i(vprobe)
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10 1g
write loop_test.raw v(fb) v(inn) i(vprobe)
set appendwrite
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
write loop_test.raw v(fb) v(inn) i(vprobe)
.endc
.end
