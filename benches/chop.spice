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
* CLK 8 MHz: PHI is count bit 2, SAMPLE is high through counts 1 and 5, and the driver opens the
* hold as SAMPLE_IN falls, at the middle of each half, for 20 to 30 ns. Every run starts 31 ns
* after SAMPLE_IN fell, once the hold has closed, so that NULLP and NULLN start at the levels that
* the last hold left.
vphi phi_drive 0 dc 0 pulse(0 {vdd} 219n 2n 2n 498n 1u)
vsample sample_drive 0 dc {vdd} pulse(0 {vdd} 343n 2n 2n 123n 500n)
ven en_drive 0 {vdd}

* HELD PHASES
* The driver opens the hold only just after SAMPLE_IN falls, so for the operating points below
* these switches hold SAMPLE high and SAMPLE_B low. They are open through the transient.
vhold_on hold_on 0 dc 1 pwl(0 0 1 0)
vhold_high hold_high 0 {vdd}
shold_sample hold_high sample hold_on 0 preset_switch
shold_sample_b sample_b 0 hold_on 0 preset_switch

* PRESET
* The integrator starts where OUT - REF is nulled. The bench forces the integrator's outputs and
* NULLP and NULLN through these switches, which open after 2 ns. Forcing the held levels alone
* would leave the integrator off by the stage's current through the hold switch. The two pairs
* have their own common-mode levels, which the shots below take from a first run.
vpreset_p preset_p 0 0
vpreset_n preset_n 0 0
vpreset_hold_p preset_hold_p 0 0
vpreset_hold_n preset_hold_n 0 0
vpreset_on preset_on 0 dc 0 pwl(0 1 2n 1 2.5n 0)
spreset_p preset_hold_p nullp preset_on 0 preset_switch
spreset_n preset_hold_n nulln preset_on 0 preset_switch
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
alter vpreset_hold_p dc = $&trial_p
alter vpreset_hold_n dc = $&trial_n
alter vpreset_on dc = 1
op
let slope = ((v(out) - v(ref)) / 8 - op3.held) / op3.trial
let target = -op3.held / slope
let preset_p = op3.common + target / 2
let preset_n = op3.common - target / 2
alter vpreset_p dc = $&preset_p
alter vpreset_n dc = $&preset_n
alter vpreset_hold_p dc = $&preset_p
alter vpreset_hold_n dc = $&preset_n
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

* COMMON MODE
* In the chopped steady state the integrator's and the held levels' common mode lie up to 3 mV
* from the held phases' mean, and through the aux pair's mismatch that moves the offset by tens of
* microvolts for two or three periods. A first run of two periods from the static preset leaves
* both common modes and the integrator's state at their chopped levels, within 0.1 mV, and the
* shots and the record start from them. 2 us after the start is the phase of the start.
tran 2n 2.3u 0 20n
set first_run = $curplot
meas tran lead_int_p find v(xnuller.int_p) at=2u
meas tran lead_int_n find v(xnuller.int_n) at=2u
meas tran lead_hold_p find v(nullp) at=2u
meas tran lead_hold_n find v(nulln) at=2u
set common = "($&lead_int_p + $&lead_int_n) / 2"
set hold_common = "($&lead_hold_p + $&lead_hold_n) / 2"
set lead = "$&lead_int_p - $&lead_int_n"

* SHOOTING
* The nulling loop relaxes towards the periodic steady state with a time constant of 4 to 6 us.
* Each shot runs two whole periods from a preset d of the integrator's differential state and
* takes its drift D(d), the mean over the second period less that over the first. D is a line in
* d, and its zero is the preset of the steady state. The first shot starts where the first run
* ended and the second 1 mV above it. PHI rises at 220 ns and every microsecond after.
let shot_p = $common + ($lead) / 2
let shot_n = $common - ($lead) / 2
let shot_hold_p = $hold_common + ($lead) / 2
let shot_hold_n = $hold_common - ($lead) / 2
alter vpreset_p dc = $&shot_p
alter vpreset_n dc = $&shot_n
alter vpreset_hold_p dc = $&shot_hold_p
alter vpreset_hold_n dc = $&shot_hold_n
tran 2n 2.3u 0 20n
set static_shot = $curplot
let state = v(xnuller.int_p) - v(xnuller.int_n)
meas tran static_first avg state from=0.22u to=1.22u
meas tran static_second avg state from=1.22u to=2.22u
set static_first = "$&static_first"
set static_second = "$&static_second"

let shot_p = $common + ($lead + 1e-3) / 2
let shot_n = $common - ($lead + 1e-3) / 2
let shot_hold_p = $hold_common + ($lead + 1e-3) / 2
let shot_hold_n = $hold_common - ($lead + 1e-3) / 2
alter vpreset_p dc = $&shot_p
alter vpreset_n dc = $&shot_n
alter vpreset_hold_p dc = $&shot_hold_p
alter vpreset_hold_n dc = $&shot_hold_n
tran 2n 2.3u 0 20n
set step_shot = $curplot
let state = v(xnuller.int_p) - v(xnuller.int_n)
meas tran step_first avg state from=0.22u to=1.22u
meas tran step_second avg state from=1.22u to=2.22u
let drift_slope = (step_second - step_first - ($static_second - $static_first)) / 1e-3
let settled = $lead - ($static_second - $static_first) / drift_slope
let decay = (step_second - ($static_second)) / (step_first - ($static_first))
let settled_p = $common + settled / 2
let settled_n = $common - settled / 2
let settled_hold_p = $hold_common + settled / 2
let settled_hold_n = $hold_common - settled / 2
alter vpreset_p dc = $&settled_p
alter vpreset_n dc = $&settled_n
alter vpreset_hold_p dc = $&settled_hold_p
alter vpreset_hold_n dc = $&settled_hold_n
let preset_move_uv = 1e6 * (settled - op4.target) * op4.slope
echo "preset_move_uv = $&preset_move_uv"
set decay = "$&decay"
set settled = "$&settled"

* CHOPPED RECORD
* Eight whole periods from the preset of the steady state. The shots give the loop's decay a
* period, and the post script fails a record whose drift over its periods is more than 1 uV of
* input offset would make. Where the drift is half that, a Newton step with that decay gives the
* preset of a second record.
tran 2n 8.3u 0 20n
set record = $curplot
let state = v(xnuller.int_p) - v(xnuller.int_n)
meas tran record_first avg state from=0.22u to=1.22u
meas tran record_last avg state from=7.22u to=8.22u
let record_drift = record_last - record_first
let unsettled = abs(record_drift * op4.slope / (7 * (1 - $decay)))
if unsettled > 0.5e-6
  let settled = $settled + record_drift / (1 - $decay ^ 7)
  let settled_p = $common + settled / 2
  let settled_n = $common - settled / 2
  let settled_hold_p = $hold_common + settled / 2
  let settled_hold_n = $hold_common - settled / 2
  alter vpreset_p dc = $&settled_p
  alter vpreset_n dc = $&settled_n
  alter vpreset_hold_p dc = $&settled_hold_p
  alter vpreset_hold_n dc = $&settled_hold_n
  tran 2n 8.3u 0 20n
  set record = $curplot
end

setplot $first_run
write chop.raw v(out) v(ref) v(phi) v(nullp) v(nulln) v(xnuller.int_p) v(xnuller.int_n)
set appendwrite
setplot $static_shot
write chop.raw v(out) v(ref) v(phi) v(nullp) v(nulln) v(xnuller.int_p) v(xnuller.int_n)
setplot $step_shot
write chop.raw v(out) v(ref) v(phi) v(nullp) v(nulln) v(xnuller.int_p) v(xnuller.int_n)
setplot $record
write chop.raw v(out) v(ref) v(phi) v(nullp) v(nulln) v(xnuller.int_p) v(xnuller.int_n) i(vdd) i(vsupply_nuller) i(vsupply_chopdrive)
.endc
.end
