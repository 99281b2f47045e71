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
* would leave the integrator off by the stage's current through the hold switch. At 1 us the
* switches close again for 0.3 ns to move both common modes to the integrator's over the first
* period (below).
vpreset_p preset_p 0 0
vpreset_n preset_n 0 0
vpreset_hold_p preset_hold_p 0 0
vpreset_hold_n preset_hold_n 0 0
vpreset_on preset_on 0 dc 0 pwl(0 1 2n 1 2.5n 0 1u 0 1.0001u 1 1.0003u 1 1.0004u 0)
spreset_p preset_hold_p nullp preset_on 0 preset_switch
spreset_n preset_hold_n nulln preset_on 0 preset_switch
spreset_int_p preset_p xnuller.int_p preset_on 0 preset_switch
spreset_int_n preset_n xnuller.int_n preset_on 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e14

* STEPS OF THE STATE
* Floating sources set the integrator's difference and the held difference for 0.3 ns at 5, 7 and
* 9 us, while their common modes and every other state run on. The run pauses 1 ns before each
* step, and the control block sets the sources.
vstate_step state_top xnuller.int_n dc 0
vhold_step hold_top nulln dc 0
vstep step 0 pwl(0 0 5u 0 5.0001u 1 5.0003u 1 5.0004u 0 7u 0 7.0001u 1 7.0003u 1 7.0004u 0
+ 9u 0 9.0001u 1 9.0003u 1 9.0004u 0)
sstate_step xnuller.int_p state_top step 0 preset_switch
shold_step nullp hold_top step 0 preset_switch
* A second line step at 17 us, for a record that still drifts. The run stops before it otherwise.
vstate_step_again state_again xnuller.int_n dc 0
vhold_step_again hold_again nulln dc 0
vstep_again step_again 0 pwl(0 0 17u 0 17.0001u 1 17.0003u 1 17.0004u 0)
sstate_step_again xnuller.int_p state_again step_again 0 preset_switch
shold_step_again nullp hold_again step_again 0 preset_switch

* ACCURACY
* reltol 1e-4 moves the offset by at most 0.58 uV against 1e-5 over ten samples at tt and ss_hot,
* which make floor records. trtol above 20 lets the step grow across the chopper's edges, and at 40
* the offset of single samples at tt moved by 6.5 and 15 uV against 20, while 10 and 20 agreed
* within 0.3 uV. vntol 1e-5 saves a
* tenth of the time and moved the offset by 0.002 uV on one sample at tt. Each operating point
* fails its direct Newton iterations and converges by gmin stepping, so noopiter starts there.
.options reltol=1e-4 vntol=1e-5 abstol=1e-12 trtol=20 noopiter klu

.control
save v(vdd) v(inp) v(out) v(ref) v(phi) v(step) v(step_again) v(nullp) v(nulln) v(xnuller.int_p) v(xnuller.int_n) i(vdd) i(vsupply_nuller) i(vsupply_chopdrive)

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

* SHOOTING
* The static preset lies near, not at, the periodic steady state, and the nulling loop relaxes
* from it with a time constant of 4 to 6 us. One run goes through the shots and the record, so
* that the common modes of the integrator and the hold keep their chopped levels. These lie up to
* 10 mV from the held phases' mean at ss_hot, every millivolt of the hold's moves the offset by
* about 30 uV, and they ring for several periods. At 1 us both are set to the integrator's mean
* over the first period, and by 5 us they lie within about 0.03 mV of their chopped levels.
* Each shot takes two whole periods from a state d of the integrator's difference and gives its
* drift D(d), the mean of d over the second period less that over the first. D is a line in d,
* and its zero is the state of the periodic steady state. The first shot starts at 5 us from the
* state that the run has reached. The second starts at 7 us where the first shot's drift points
* with the loop's decay of 0.82 a period, so that D falls by 0.18 of the distance a period, and
* at least 0.2 mV of state away, 25 uV at the input, so that the shots' difference stands well
* above the bench's numerical floor. The record starts at 9 us from the zero of the line, with a
* step as small. The run pauses 1 ns before each step and sets d and the held difference there,
* so every shot and the record start alike, and each shot's second period ends 1 ns short.
stop when time > 0.999u
tran 2n 25.1u 0 20n
let state = v(xnuller.int_p) - v(xnuller.int_n)
let held = v(nullp) - v(nulln)
let common = (v(xnuller.int_p) + v(xnuller.int_n)) / 2
meas tran first_common avg common from=0 to=0.999u
let last = length(time) - 1
let common_p = first_common + state[last] / 2
let common_n = first_common - state[last] / 2
let common_hold_p = first_common + held[last] / 2
let common_hold_n = first_common - held[last] / 2
alter vpreset_p dc = $&common_p
alter vpreset_n dc = $&common_n
alter vpreset_hold_p dc = $&common_hold_p
alter vpreset_hold_n dc = $&common_hold_n
delete all
stop when time > 4.999u
resume
let state = v(xnuller.int_p) - v(xnuller.int_n)
let held = v(nullp) - v(nulln)
let last = length(time) - 1
let first_start = state[last]
let first_held = held[last]
set first_start = "$&first_start"
alter vstate_step dc = $&first_start
alter vhold_step dc = $&first_held
delete all
stop when time > 6.999u
resume
let state = v(xnuller.int_p) - v(xnuller.int_n)
let held = v(nullp) - v(nulln)
meas tran first_a avg state from=5u to=6u
meas tran first_b avg state from=6u to=6.999u
let first_drift = first_b - first_a
set first_drift = "$&first_drift"
let move = first_drift / 0.18
if abs(move) < 200e-6
  let move = 200e-6
end
let last = length(time) - 1
let step_start = $first_start + move
let step_held = step_start + held[last] - state[last]
set step_start = "$&step_start"
alter vstate_step dc = $&step_start
alter vhold_step dc = $&step_held
delete all
stop when time > 8.999u
resume

let state = v(xnuller.int_p) - v(xnuller.int_n)
let held = v(nullp) - v(nulln)
meas tran second_a avg state from=7u to=8u
meas tran second_b avg state from=8u to=8.999u
let second_drift = second_b - second_a
let slope = (second_drift - ($first_drift)) / ($step_start - ($first_start))
let settled = $first_start - ($first_drift) / slope
let last = length(time) - 1
let settled_held = settled + held[last] - state[last]
alter vstate_step dc = $&settled
alter vhold_step dc = $&settled_held
let preset_move_uv = 1e6 * (settled - op4.target) * op4.slope
echo "preset_move_uv = $&preset_move_uv"
let offset = (v(out) - v(ref)) / 8
meas tran first_offset avg offset from=5u to=6u
meas tran second_offset avg offset from=7u to=8u
let decay = (second_b - first_b) / (second_a - first_a)
let aux_gain = (second_offset - first_offset) / (second_a - first_a)
let per_volt = (1 - decay) / abs(aux_gain) * 7
set per_volt = "$&per_volt"
set settled = "$&settled"
set second_drift = "$&second_drift"

* CHOPPED RECORD
* Eight whole periods from 9 us. The post script fails a record whose drift over its eight periods
* is more than 1 uV of input offset would make.
delete all
stop when time > 16.999u
resume

* SECOND LINE STEP
* Where the record drifts as more than half that would make, the line through the second shot and
* the record's first two periods gives a new zero, and eight more periods from 17 us are the
* record. The estimate is the post script's, from the shots' decay and the input offset a volt of
* state, and the half leaves room for the record's last nanosecond.
let state = v(xnuller.int_p) - v(xnuller.int_n)
let held = v(nullp) - v(nulln)
meas tran record_a avg state from=9u to=10u
meas tran record_b avg state from=10u to=11u
meas tran record_end avg state from=16u to=16.999u
let unsettled = abs(record_end - record_a) / ($per_volt)
let record_drift = record_b - record_a
let again = $settled - record_drift * ($settled - ($step_start)) / (record_drift - ($second_drift))
let last = length(time) - 1
let again_held = again + held[last] - state[last]
alter vstate_step_again dc = $&again
alter vhold_step_again dc = $&again_held
delete all
if unsettled > 0.5e-6
  echo "line_steps = 2"
  stop when time > 25.01u
else
  echo "line_steps = 1"
  stop when time > 17.00005u
end
resume
write chop.raw v(out) v(ref) v(phi) v(step) v(step_again) v(nullp) v(nulln) v(xnuller.int_p) v(xnuller.int_n) i(vdd) i(vsupply_nuller) i(vsupply_chopdrive)
.endc
.end
