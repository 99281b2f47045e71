lepbridgeamp chopped offset and ripple at gain 8
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/chop_blocks.spice
vsupply_nuller vdd vdd_nuller 0
xnuller vdd_nuller 0 inp_int inn nullp nulln vbp ph1 ph1_b ph2 ph2_b sample sample_b en en_b nuller
vnullp nullp nullp_ota 0
vnulln nulln nulln_ota 0

* SOURCES
vdd vdd 0 {vdd}
vbridge bridge 0 0.6
vtm1 tm1_drive 0 0
vtm0 tm0_drive 0 0
vgain1 gain1_drive 0 {vdd}
vgain0 gain0_drive 0 {vdd}

* SEQUENCER
* CLK 8 MHz: PHI is count bit 2, SAMPLE is high through counts 1 and 5. The record starts 4 ns
* before the end of count 1, the middle of the first half, where the integrator's triangle
* crosses its mean; the driver opens the hold as SAMPLE_IN falls.
vphi phi_drive 0 dc 0 pulse(0 {vdd} 253n 2n 2n 498n 1u)
vsample sample_drive 0 dc {vdd} pulse({vdd} 0 3n 2n 2n 373n 500n)
ven en_drive 0 {vdd}

* HELD PHASES
* The driver opens the hold only just after SAMPLE_IN falls, so for the operating points below
* these switches hold SAMPLE high and SAMPLE_B low. They are open through the transient.
vhold_on hold_on 0 dc 1 pwl(0 0 1 0)
vhold_high hold_high 0 {vdd}
shold_sample hold_high sample hold_on 0 preset_switch
shold_sample_b sample_b 0 hold_on 0 preset_switch

* PRESET
* The integrator starts where OUT - REF is nulled. The bench forces NULLP and NULLN, and the
* integrator's nodes inside the nuller, through these switches, which open after 2 ns. Forcing the
* held levels alone would leave the integrator off by the stage's current through the hold switch.
vpreset_p preset_p 0 0
vpreset_n preset_n 0 0
vpreset_on preset_on 0 dc 0 pwl(0 1 2n 1 2.5n 0)
spreset_p preset_p nullp preset_on 0 preset_switch
spreset_n preset_n nulln preset_on 0 preset_switch
spreset_int_p preset_p xnuller.int_p preset_on 0 preset_switch
spreset_int_n preset_n xnuller.int_n preset_on 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e14

* ACCURACY
* reltol 1e-4 moves the offset by about 1 uV against 1e-5 (make floor records it), and a
* trtol well above the default lets the step grow between the switch edges. vntol 1e-5 saves
* a tenth of the time and moved the offset by 0.002 uV on one sample at tt. Each operating point
* fails its direct Newton iterations and converges by gmin stepping, so noopiter starts there
* and saves a second a run.
.options reltol=1e-4 vntol=1e-5 abstol=1e-12 trtol=40 noopiter klu

.control
save v(vdd) v(inp) v(out) v(ref) v(phi) v(nullp) v(nulln) v(xnuller.int_p) v(xnuller.int_n) i(vdd) i(vsupply_nuller) i(vsupply_chopdrive)

* OPERATING POINTS
* The chopper held in phase 1 (PHI low) and in phase 2, then EN low for the OTA's own offset
op
let high = v(vdd)
set high = $&high
let level = (v(nullp) + v(nulln)) / 2
let held = (v(out) - v(ref)) / 8
alter vphi dc = $high
op
let level = (v(nullp) + v(nulln)) / 2
let held = (v(out) - v(ref)) / 8
alter ven dc = 0
op
let held = (v(out) - v(ref)) / 8
alter ven dc = $high

* PRESET LEVELS
* The aux pair is far from linear at the tens of millivolts that the held phases reach, so the
* preset is one secant step from NULLP = NULLN towards a nulled OUT - REF, at the held phases'
* common-mode level
let common = (op1.level + op2.level) / 2
let trial = -10 * op3.held
let trial_p = common + trial / 2
let trial_n = common - trial / 2
alter vpreset_p dc = $&trial_p
alter vpreset_n dc = $&trial_n
alter vpreset_on dc = 1
op
let slope = ((v(out) - v(ref)) / 8 - op3.held) / op3.trial
let target = -op3.held / slope
let preset_p = op3.common + target / 2
let preset_n = op3.common - target / 2
alter vpreset_p dc = $&preset_p
alter vpreset_n dc = $&preset_n
alter vpreset_on dc = 0

* GAIN WITH THE NULLING LOOP CLOSED
* Held in phase 1 with the hold closed and EN high, the nulling loop is a continuous integrator
* around the OTA, and the gain at 8 is the slope between the bridge at REF - 50 mV and REF + 50 mV.
* PHI and the bridge return to their levels above, so the transient starts from the same point.
alter vphi dc = 0
alter vbridge dc = 0.55
op
let in_low = v(inp)
let out_low = v(out)
alter vbridge dc = 0.65
op
let gain_error = 100 * ((v(out) - op5.out_low) / (v(inp) - op5.in_low) / 8 - 1)
echo "gain_error_pct = $&gain_error"
alter vbridge dc = 0.6
alter vphi dc = $high

let phase1_uv = 1e6 * op1.held
let phase2_uv = 1e6 * op2.held
let unchopped_uv = 1e6 * op3.held
echo "phase1_offset_uv = $&phase1_uv"
echo "phase2_offset_uv = $&phase2_uv"
echo "unchopped_offset_uv = $&unchopped_uv"

* CHOPPED RECORD
tran 2n 16u 0 20n
write chop.raw v(out) v(ref) v(phi) v(nullp) v(nulln) v(xnuller.int_p) v(xnuller.int_n) i(vdd) i(vsupply_nuller) i(vsupply_chopdrive)
.endc
.end
