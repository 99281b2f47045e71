lepbridgeamp nuller input capacitance at INP_INT and INN
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/chop_blocks.spice
xnuller vdd 0 nuller_inp nuller_inn nullp nulln vbp ph1 ph1_b ph2 ph2_b sample_held 0 en en_b nuller
vnullp nullp nullp_ota 0
vnulln nulln nulln_ota 0

* INPUT DRIVE
* The inductors carry the operating point from the OTA's inputs, so the nulling loop settles as in
* the chip, and open above a few hertz; each input is then driven alone through its capacitor
* while the other is held at AC ground.
linp inp_int nuller_inp 1meg
linn inn nuller_inn 1meg
cdrive_p nuller_inp drive_p 1
cdrive_n nuller_inn drive_n 1
vdrive_p drive_p 0 dc 0 ac 0
vdrive_n drive_n 0 dc 0 ac 0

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
foreach level 0 $high
  alter vphi dc = $level
  alter vdrive_p acmag = 1
  alter vdrive_n acmag = 0
  ac lin 1 100k 100k
  alter vdrive_p acmag = 0
  alter vdrive_n acmag = 1
  ac lin 1 100k 100k
end
let scale = 1e15 / (2 * pi * 100e3)
let inp_phase1 = scale * imag(-ac1.vdrive_p#branch)
let inn_phase1 = scale * imag(-ac2.vdrive_n#branch)
let inp_phase2 = scale * imag(-ac3.vdrive_p#branch)
let inn_phase2 = scale * imag(-ac4.vdrive_n#branch)
let inp_worst = (inp_phase1 + inp_phase2 + abs(inp_phase1 - inp_phase2)) / 2
let inn_worst = (inn_phase1 + inn_phase2 + abs(inn_phase1 - inn_phase2)) / 2
echo "cin_inp_phase1_ff = $&inp_phase1"
echo "cin_inp_phase2_ff = $&inp_phase2"
echo "cin_inn_phase1_ff = $&inn_phase1"
echo "cin_inn_phase2_ff = $&inn_phase2"
echo "cin_inp_ff = $&inp_worst"
echo "cin_inn_ff = $&inn_worst"
.endc
.end
