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

* The tail current is read from the schematic's own devices. The three levels of
* the probe runs are read back by the post script.
.control
save v(out) v(inp) v(fb) v(inn) i(vprobe) @m.xota.xm5_1.msky130_fd_pr__pfet_01v8[id] @m.xota.xm5_2.msky130_fd_pr__pfet_01v8[id] @m.xota.xm5_3.msky130_fd_pr__pfet_01v8[id]
dc vbridge 0.2 0.7 0.01
let tail = @m.xota.xm5_1.msky130_fd_pr__pfet_01v8[id] + @m.xota.xm5_2.msky130_fd_pr__pfet_01v8[id] + @m.xota.xm5_3.msky130_fd_pr__pfet_01v8[id]
write icmr.raw v(out) v(inp) tail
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
.endc
.end
