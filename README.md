# lepbridgeamp

lepbridgeamp is a programmable-gain front end for resistive bridge sensors on SKY130. It amplifies a bridge excited at 1.2 V by 1, 2, 4 or 8, referred to pin REF (0.6 V), so that OUT = REF + G (INP - REF). A test multiplexer lets a production tester read the offset, the tail bias and IDDQ on pin TEST. Pin CHOP turns on a chopper-stabilised nulling loop, clocked from pin CLK, that takes the offset from millivolts to tens of microvolts. The analog path uses only nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, in hand-written SPICE, and the OTA is sized by the gm/ID method. The chopper sequencer is synthesisable SystemVerilog, mapped onto sky130_fd_sc_hd.

## Block diagram

```
 IBIAS ──► bias ── VBP, VCP ───────────────► ota ── OUT ──────────────────┐
            ▲ PD                    INP_INT ▲    ▲ INN   ▲ NULLP, NULLN   │
 INP ──────►┐                               │    │       │                │
 REF ──────►┤ testmux ── INP_INT ───────────┴────┼──► nuller              │
 TM[1:0] ──►┘   │ PD, BUF, MON                   │       ▲ PH1, PH2,      │
                │                                │       │ SAMPLE, EN     │
 CHOP, CLK ──► sequencer ── PHI, SAMPLE, EN ──► chopdrive (PD header)     │
                │                                │                        │
 GAIN[1:0] ──► decoder ── SEL ──► ladder ── FB ──┘  ◄── OUT, REF ◄────────┘
                │
 TEST ◄─────────┴── OUT (BUF) or IMON (MON)
```

The nuller senses INP_INT and INN through its input chopper and steers the OTA's auxiliary pair through NULLP and NULLN. CLK reaches the sequencer's cells through a receiver with hysteresis in the chopper driver, so that their clock edges stay within the cells' Liberty limit whatever the pin's edge.

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| IBIAS | input | 10 uA into the pin | bench current, pin near 1.0 V |
| INP | input | 0.2 to 0.7 V | bridge midpoint |
| REF | input | 0.6 V | ladder return |
| OUT | output | 0.175 to 1.025 V at gain 8 | 2 pF load plus the ladder |
| TEST | analog output | | tester load 1 MOhm in parallel with 50 pF |
| TM1, TM0 | CMOS input | 0 or VDD | must be driven |
| GAIN1, GAIN0 | CMOS input | 0 or VDD | 00 gain 1, 01 gain 2, 10 gain 4, 11 gain 8 |
| CHOP | CMOS input | 0 or VDD | 1 turns on the chopped mode; held low at power-up until runs/power-up.md shows that it need not be |
| CLK | CMOS clock input | 4 to 10 MHz, 8 MHz nominal, edges up to 20 ns, duty 40 to 60% | must run while CHOP is 1; may stop while CHOP is 0 |

## Modes

| TM1 TM0 | mode | TEST |
|---|---|---|
| 00 | normal | high impedance |
| 01 | buffer with its input on REF, gain 1 forced (offset read) | OUT |
| 10 | tail-bias monitor | one tail unit, about 10 uA at 0.6 V |
| 11 | power-down | high impedance, leakage only from VDD |

| CHOP | in TM 00 and TM 01 | in TM 10 and TM 11 |
|---|---|---|
| 0 | the amplifier alone; the sequencer is cleared and the nuller's switches are off, whether CLK runs or not | the same |
| 1 | the nulling loop runs at f_CLK/8 and settles within tens of microseconds | ignored; the sequencer is held cleared, and in TM 11 its cells are unpowered |

## Blocks

| block | file | drawn | contents |
|---|---|---|---|
| bias | spice/bias.spice | no | IBIAS into a self-cascode NMOS diode with both gates on the pin, NMOS mirrors into the PMOS bias unit (VBP) and a cascode replica (VCP); power-down grounds the mirror gates and pulls VBP and VCP to VDD |
| ota | spice/ota.spice | layout/ota.py | two-stage Miller OTA: 480/0.3 um PMOS pair a side on a forward-biased well, NMOS mirror, M6 common source, M7 with cascode M7C, Cc with Rz; M7B, M6B and Cc2 switched in for buffer mode; M5R replica for the monitor; auxiliary pair M1A/M2A (24/0.3 um, on a 3 uA tail unit M5A) on NULLP and NULLN, drains on the first-stage output and the mirror |
| ladder | spice/ladder.spice | layout/ladder.py | eight 20 kOhm res_high_po units of two halves each from REF to OUT, 1 pF MIM across each unit, four tap gates into FB |
| decoder | spice/decoder.spice | no | GAIN decoder into the tap-gate selects, which BUF forces to gain 1 |
| testmux | spice/testmux.spice | no | TM decoder, INP or REF to INP_INT, OUT or IMON to TEST, MON to the sequencer |
| nuller | spice/nuller.spice | no | input chopper on INP_INT and INN, small PMOS pair on the main pair's well scheme, output chopper into a fully differential folded-cascode integrator with its common-mode loop, sample-and-hold onto NULLP and NULLN; EN low clamps NULLP to NULLN and resets the integrator |
| chopdrive | spice/chopdrive.spice | no | PD-switched header for the sequencer's cells, supply detect and sequencer clear, a CLK receiver with hysteresis that gives the cells CLK_SEQ, non-overlapping PH1 and PH2 with a 2 to 5 ns gap, the hold pulse after SAMPLE falls, every device at L of 0.25 um or more |
| sequencer | rtl/sequencer.sv | no | divide by eight: PHI is count bit 2, SAMPLE high through counts 1 and 5, EN after a two-flop entry; CHOP low, MON or PD clears it without a clock |

spice/lepbridgeamp.spice wires the blocks as the top cell, with the estimated loads of the routes between them. `make sequencer` synthesises rtl/sequencer.sv with Yosys (rtl/synth.tcl) and writes build/sequencer/sequencer.spice with lepbridgeamp/cellmap.py, which maps each cell instance onto the kit's .subckt pin order, so ngspice runs the sequencer as the kit's transistors in every whole-circuit bench.

## Results

We sign off with `signoff run signoff/lepbridgeamp.toml`, which runs every row at the five corners of the specification, with 30 mismatch samples where a row asks for them. The table gives each row's worst figure, the one nearest its limit, from two runs. The first, recorded in runs/, has every block on its schematic and predates the chopped mode, so the rows added with it read "not measured" there. The second is the sign-off run that `make check` makes, which fails when this table or doc/datasheet.md no longer agrees with it. It has the OTA and the ladder extracted from their drawings (capacitance only), the bias bank, the decoder, the test multiplexer, the nuller and the chopper driver on their schematics, and the sequencer as the kit's standard-cell transistors. Units are the limit's.

<!-- results table: generated by make datasheet from the runs below -->
| row | limit | schematic, worst (corner) | extracted, worst (corner) | status, extracted |
|---|---|---|---|---|
| function_typical | at most 1% | 0.31 (tt) | 0.364 (tt) | met |
| function | at most 1% | 0.362 (ff_hot) | 0.426 (ff_hot) | met |
| phase_margin | at least 55 deg | 66.8 (ff_hot) | 64.9 (ff_hot) | met |
| phase_margin_gains | at least 45 deg | 57.1 (ff_hot) | 53.8 (ff_hot) | met |
| phase_margin_test_buffer | at least 45 deg | 55.8 (ff_hot) | 56.6 (ff_hot) | met |
| unity_gain_bandwidth | at least 8 MHz | 16.5 (ss_hot) | 16.1 (ss_hot) | met |
| slew_rise | at least 8 V/us | 10.8 (ss_hot) | 9.98 (ss_hot) | met |
| slew_fall | at least 8 V/us | 18.1 (ff_hot) | 21.7 (ff_hot) | met |
| gain_error_gain8 | -1 to 1% | -0.679 (ff_hot) | -0.596 (ff_hot) | met |
| offset_sigma | at most 3 mV | 1.37 (tt) | 1.66 (tt) | met |
| test_buffer_error | at most 0.5 mV | 0.0324 (ss_hot) | 0.0324 (ss_hot) | met |
| supply_current | at most 200 uA | 133 (tt) | 141 (tt) | met |
| model_settling | at most 15% | not measured | 3.17 (tt) | met |
| model_noise_10hz_10khz | printed | not measured | 23.3 (ss_hot) to 25.2 (tt) | printed (stretch) |
| supply_rejection | at least 40 dB | 66.7 (ss_cold) | 65.6 (ss_cold) | met (stretch) |
| input_noise | at most 30 nV/rtHz | 50.3 (ss_hot) | 53.6 (ss_hot) | missed (stretch) |
| offset_chopped | -100 to 100 uV | not measured | 44.2 (ss_hot) | met |
| logic_bench | at most 0 checks | not measured | 0 (tt) | met |
| logic_reset | at most 0 outputs | not measured | 0 (tt) | met |
| flow_violations | at most 0 violations | not measured | not measured | pending |
| flow_slack_slow | at least 0 ns | not measured | not measured | pending |
| flow_slack_fast | at least 0 ns | not measured | not measured | pending |
| input_range_tracking | at most 1 mV | 0.156 (ff_hot) | 0.116 (ss_cold) | met |
| input_range_tail | at least 80% | 87.1 (ss_cold) | 87.4 (ss_cold) | met |
| input_range_loop_gain | at least 50 dB | 57.7 (ff_hot) | 55.6 (ff_hot) | met |
| input_range_bandwidth | at least 8 MHz | 15.7 (ss_hot) | 15.3 (ss_hot) | met |
| well_pnp_collector | at most 600 nA | 0.287 (ff_hot) | 0.255 (ff_hot) | met |
| bias_pin | at most 1.2 V | 1.06 (ss_hot) | 1.06 (ss_hot) | met |
| offset_read | -0.5 to 0.5 mV | -0.0492 (ss_hot) | -0.0513 (ss_hot) | met |
| offset_read_value | printed | -0.0625 (ff_hot) to 0.0393 (ss_cold) | -0.303 (ff_hot) to -0.115 (ss_cold) | printed (stretch) |
| monitor_current | 9 to 11 uA | 9.8 (ss_cold) | 10.4 (ff_cold) | met |
| iddq | -10 to 1000 nA | -2.15 (ss_cold) | 25.4 (ff_cold) | met |
| wake | at most 10 us | 2.49 (ss_cold) | 1.94 (ss_cold) | met |
| chop_ripple | at most 1 mV | not measured | 0.718 (ff_hot sample 15) | met |
| chop_ripple_clock | at most 1 mV | not measured | 0.24 (ss_cold) | met |
| gain_error_chopped | -0.5 to 0.5% | not measured | -0.281 (ss_cold) | met |
| null_loop_phase_margin | at least 60 deg | not measured | 88.2 (ff_cold) | met |
| null_loop_gain | at least 46 dB | not measured | 78.9 (ff_hot) | met |
| null_loop_crossover_low | at least 10 kHz | not measured | 26.4 (ss_hot) | met |
| null_loop_crossover_high | at most 100 kHz | not measured | 55.3 (ff_cold) | met |
| nuller_input_inp | at most 50 fF | not measured | 31.1 (ss_cold) | met |
| nuller_input_inn | at most 50 fF | not measured | 31.2 (ss_cold) | met |
| chop_settling | at most 200 us | not measured | 21.7 (ss_hot) | met |
| chop_input_range | -100 to 100 uV | not measured | -11.1 (ss_hot) | met |
| sequencer_transistors | at most 0 cycles | not measured | 0 (tt) | met |
| sequencer_slow_clock | at most 0 cycles | not measured | 35 (tt) | missed |
| clock_receiver_transition | at most 1.5 ns | not measured | 0.361 (ss_cold) | met |
| chop_clear | at most 125 ns | not measured | 1.18 (ss_cold) | met |
| chop_release | -50 to 50 uV | not measured | 1.86 (ff_cold) | met |
| supply_current_chopped | at most 160 uA | not measured | 148 (tt) | met |
| offset_read_chopped | printed | not measured | -30.8 (ss_cold) to 27.7 (ss_hot) | printed (stretch) |
| step_settling_chopped | printed | not measured | 348 (ff_hot) to 509 (ff_cold) | printed (stretch) |

- schematic: runs/signoff-schematic.md, every block from its schematic.
- extracted: the sign-off run of `make check` (`signoff run signoff/lepbridgeamp.toml`), OTA and ladder extracted from their drawings, the other blocks from their schematics.
<!-- end of the generated results table -->

Rows slew_rise and slew_fall give the slope from 10% to 40% of the output edge, its fastest part. A 10 to 90% window reads less.

Every row of the specification is met in the extracted run. Of our own rows, sequencer_slow_clock is missed (below), and it stands in signoff/pending beside the three flow rows.

With CHOP = 0 the amplifier is today's, with the auxiliary pair and the nuller's input added. The loop bench runs a second pass with the nuller enabled and held in phase 1, and its rows take the worse pass. In the extracted run the nuller's load costs 0.6 deg at gains 2, 4 and 8 (53.8 deg at ff_hot against 54.4 with it off). The gain-8 error, mean and 3 sigma, stays within the review's 0.80% at every corner (-0.596% at ff_hot). The offset sigma reads 1.66 mV at tt, against 1.32 mV in the extracted sign-off run before the auxiliary pair was added. The added devices take their own mismatch draws, so the 30 samples are not those of the earlier run, and a sigma from 30 samples carries a standard error of about 13%. We have not separated that from a real increase.

In the chopped mode the extracted run gives a worst offset, mean and 3 sigma of 30 samples, of +44.2 uV at ss_hot and -32.2 uV at ss_cold, against plus or minus 100 uV, read at the periodic steady state of the nulling loop. Bench chop finds that state in one run. Two shots of two chopping periods give the drift of the integrator's differential state at two states, the record of eight periods starts from the zero of the line through them, and where that record still drifts a second line step gives a new record (7 of the 150 runs). The post script fails any record whose integrator drifts as more than 1 uV of input offset would make, and the worst record left 0.49 uV. The figure read before the loop had settled was +38.4 and -32.3 uV. runs/chop-floor.md, made before the second line step, puts the numerical floor at 0.46 uV at tt and 0.58 uV at ss_hot (ten samples each, reltol 1e-4 against 1e-5), and a record of 46 us from the static preset within 0.34 and 0.38 uV of the shot figure. The ripple at OUT is at most 0.718 mV peak to peak at gain 8 (ff_hot, one sample of 30), the gain-8 error with the nulling loop closed is at most -0.281% (ss_cold), and the nulling loop keeps at least 88.2 deg of phase margin with a crossover of 26.4 to 55.3 kHz. The top bench runs the whole circuit with the sequencer as transistors at every corner, first through every GAIN and TM code with CHOP = 0 and then through a chopped sequence. In it the sequencer's PHI and SAMPLE followed the count of CLK edges in every one of the 544 cycles after EN rose, at every corner, the offset settled to within 100 uV of its final value 14.7 to 21.7 us after CHOP rose with the integrator preset 4 mV away, and the offset at gain 1 with INP at 0.2 and 0.7 V stayed within 11.1 uV. CHOP falling with CLK stopped dropped EN within 1.18 ns, and the offset with CHOP = 0 afterwards came back within 1.9 uV of its value before. The supply current with CHOP = 1 is 147.7 uA at tt, 6.5 uA above CHOP = 0, and IDDQ in TM 11 with the sequencer's cells is at most 146 nA (ff_hot). These figures are from the same extracted run, in which the top bench's CLK has 2 ns edges. Bench clock runs the whole circuit with CLK at the datasheet's limits, 4 and 10 MHz with 20 ns edges and 60% and 40% duty. The receiver's slowest output edge was 0.36 ns (ss_cold), against the cells' 1.5 ns, but the count went wrong at four corners (row sequencer_slow_clock, pending). At a tenth of the reltol it counted all 46 cycles right at every corner (runs/clock-floor.md). In a deck of the chopper driver and the sequencer alone, which saved every node, ngspice flipped a flop whose clock and reset pins held still, and only a tighter truncation test cured it, so we take the miscount for the solver, as doc/failures.md records. That tighter bench takes twice the time points, which would take CI past its two-hour stop. `make top-floor` ran the top bench at tt at its own reltol and at a tenth of it (runs/top-floor.md). Its microvolt figures moved by at most 0.78 uV (offset_read_chopped's figure), the count stayed right, and the run at its own reltol matched the clean-clone CI run of commit 39a98be to the printed digit. The other corners have no such run. In runs of an earlier timeline, 1.6 us longer, between a largest step of 10 and of 20 ns at every corner, chop_input_range and chop_release moved by at most 0.2 uV and the fitted offset_read_chopped by up to 1.6 uV (ss_hot). That bounds the step setting only, not reltol.

The model (lepbridgeamp/model.py, bench model) fits a two-pole OTA and the ladder tap's pole and zero to the gain-4 loop-gain run at each corner, takes the slew rates from its own gain-1 step, and predicts the 1% settling time of a 200 mV step at gain 4 within 3.17% of the extracted transistors at worst (tt, 320 against 311 ns). Without the tap's pole and zero it was 30% short, as doc/failures.md records. The model is of the amplifier with CHOP = 0. Its fit to the gain-8 .noise spectrum gives 23.3 to 25.2 uV rms from 10 Hz to 10 kHz, referred to the input. These model figures are from the sign-off run of `make check`, with the model's parameters taken from the extracted netlist. doc/datasheet.md gives every row's spread over the corners, the curves and the tester procedure for each TM code and for the chopped offset read, from the same run.

The stretch row input_noise is missed at 53.6 nV/rtHz (ss_hot) against 30, up from 49.9 in the extracted sign-off run before the auxiliary pair, whose current now flows in the mirror M3/M4 (doc/failures.md). A .noise run with device contributions (100 kHz, tt, OTA and ladder extracted) puts nearly all of it in the flicker noise of the twelve fingers of M3 and M4. The noise bench's operating point now converges by gmin stepping at every corner, with no transient fallback, its post script fails a run that falls back, and its nets lie within 0.03 mV of the top bench's at the same state (runs/noise-point.md).

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each must turn a passing check into a failing one.

| fault | slip | caught by | configuration |
|---|---|---|---|
| miller_cap_wrong_node | Cc returned to the mirror node instead of the first-stage output, in schematic and drawing | row phase_margin (-24.9 deg at tt) | signoff/lepbridgeamp.toml |
| tail_unit_gate_on_supply | one tail unit's gate on VDD instead of VBP, in schematic and drawing | row slew_rise (6.44 V/us at ss_hot) | signoff/lepbridgeamp.toml |
| pair_unit_on_wrong_input | one input-pair unit drawn on the wrong input | LVS | signoff/ota.toml |
| sample_counts_two_and_six | SAMPLE decoded one count late in rtl/sequencer.sv, high through counts 2 and 6 | row logic_bench (263 failures) | signoff/lepbridgeamp.toml |

The figures of the circuit faults come from `signoff sim` on a patched copy at the corner named, with the OTA extracted from the patched drawing with its auxiliary pair. The tail fault also moves the model. On the patched copy at tt the model bench gives a 1% settling time of 283 ns against 318 ns without it, since the slower loop rings less. The logic fault's figure is from the logic bench on the patched RTL.

## Layout

The OTA and the ladder are drawn by layout/ota.py and layout/ladder.py with klayout.db, from the kit's layers alone, into build/gds (never committed). Each block has its own configuration of kind analog (signoff/ota.toml, signoff/ladder.toml) with DRC in KLayout and Magic, LVS in Magic and netgen, and one row on that block alone at tt, ss_cold and ff_hot. The models configuration simulates both blocks extracted with capacitance only, so every locked row runs on the drawn core. The bias bank, the decoder, the test multiplexer, the nuller and the chopper driver stay schematic with their estimated wire loads.

| block | size (um) | matching |
|---|---|---|
| ota | 190.1 x 131.4 | pair in common centroid (ABBA over BAAB) with dummies in its own n-well and tap ring, M3/M4 interdigitated with dummies, M6 beside them, tail units at the centre of the source row; the auxiliary pair in a row of its own with its well on its tail, M5A beside the tail units |
| ladder | 105.5 x 184.7 | sixteen halves in one row at one orientation, unit Rk at positions 8 - k and 7 + k, a dummy at each end, the MIMs in two rows above |

![OTA layout](doc/layout_ota.png)
![Ladder layout](doc/layout_ladder.png)

The pictures are drawn from the GDS by layout/picture.py (`make pictures`). Wire resistance is not extracted; doc/sizing.md (section Ladder) estimates the straps in the ladder's current path and the REF route by hand.

## Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- ngspice (45), with the sky130A kit under `PDK_ROOT` (the models of libs.tech/combined, and the sky130_fd_sc_hd netlists).
- Icarus Verilog (iverilog, vvp) for the sequencer's reset test and self-checking bench, and Yosys, with read_slang built in, for its synthesis.
- Magic, netgen and KLayout, which signoff calls for DRC, LVS and extraction.
- Python 3 with its venv module. `make packages` (which `make check` and `.ci/run` call) creates a venv in build/venv and installs numpy, scipy, pytest, klayout and matplotlib there, because a distribution's Python refuses pip. The Makefile puts the venv's bin folder first on PATH, so signoff's post scripts and command benches run in it too. Run `signoff` by hand with that folder on PATH.

## Use

| command | what it does |
|---|---|
| `make` | builds the gm/ID tables (build/gmid), writes doc/sizing.md, draws the layouts, synthesises the sequencer and runs every circuit bench at tt, then prints their rows as one table, and fails naming any bench with a missed row, today bench clock for the pending row sequencer_slow_clock (in a fresh clone of commit 444a7df, up to bench clock, 79 minutes and 151 CPU-minutes on the machine of the latest runs) |
| `make check` | draws the layouts, runs pytest, then `signoff run` on every configuration in signoff/ |
| `make gmid`, `make sizing` | the tables alone, or the sizing report |
| `make sequencer` | the sequencer synthesised by Yosys and mapped onto the kit's transistors in build/sequencer |
| `make floor` | bench chop at tt and ss_hot, 10 samples each, at its own reltol, at a tenth of it and as one long record from the static preset, recorded in runs/chop-floor.md |
| `make clock-floor` | bench clock at every corner at a tenth of its reltol, recorded in runs/clock-floor.md |
| `make top-floor` | the top bench at tt at its own reltol and at a tenth of it, recorded in runs/top-floor.md |
| `make power-up` | the whole circuit powering up with CHOP tied to VDD and CLK running, at every corner, recorded in runs/power-up.md (`python3 -m lepbridgeamp.power_up --again` records again from the last run's post logs) |
| `make noise-point` | the noise bench's operating point against the top bench's at the same state, from a sign-off run (RUN as for `make datasheet`, RUN_NAME naming it in the record), recorded in runs/noise-point.md |
| `make layout`, `make pictures` | the GDS of the drawn blocks in build/gds, and their pictures in doc/ |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, recorded in runs/crossings.md |
| `make ladder-choice` | the ladder candidates with gain8 and loop at ff_cold and ff_hot, recorded in runs/ladder-choice.csv |
| `make operating-point` | the model bench at tt, ss_cold and ff_hot, then the OTA's operating point on the extracted netlist in runs/operating-point.md and doc/sizing.md |
| `make datasheet RUN=FOLDER` | the datasheet's curves from a whole sign-off run's spec folder, then doc/datasheet.md and this README's results table from its values.csv (RUN defaults to build/signoff/lepbridgeamp/spec) |
| `signoff sim signoff/lepbridgeamp.toml BENCH --corner CORNER` | one bench at one corner, while designing (`--schematic` for the schematics of the drawn blocks) |
| `signoff extract signoff/ota.toml ota` | LVS of one drawn block in seconds, while drawing |

CI runs `bash .ci/run`, which installs the Python packages and calls `make check`. Before the chopped mode, a clean clone of commit 854d600 took 5 min 55 s on 8 cores, and with it a clean clone of commit d1b4291 took 24 min 51 s and 182.1 CPU-minutes on the machine of that time. The machine of the latest runs runs ngspice about 2.9 times slower. On it the clean-clone CI run of commit bcda03b, with bench chop shot to its steady state, took 144 min 16 s on 8 cores and 839 CPU-minutes, sharing the machine with `make power-up`. Its benches ran for 1,034 minutes in all, bench chop's 150 runs for 627 of them and the top bench for 287, with the top bench at ff_cold the longest run at 75 minutes. The clean-clone CI run of commit 39a98be, which adds nothing to CI's benches, took 150 min 51 s and 867 CPU-minutes (860 min 51 s user, 6 min 14 s sys), sharing the machine with `make power-up` for all but its last seven minutes, and ended in SIGNOFF OPEN for the models configuration, with only the rows of signoff/pending failing, and SIGNOFF PASS for the OTA and the ladder. The clean-clone CI run of commit b7b93b6 took 109 min 35 s and 784 CPU-minutes (778 min 52 s user, 5 min 25 s sys), with the machine to itself but for four runs at the lowest priority, and ended the same way, with 277 tests passed and the three planted faults caught. doc/failures.md (section CI's cost, line by line) gives the budget bench by bench and what the drawings of the other five blocks will add.

## Repository

| path | contents |
|---|---|
| spice/ | one block a file, and the top cell |
| rtl/ | the sequencer in SystemVerilog and its Yosys script |
| layout/ | one klayout.db script a drawn block, and the picture script |
| benches/ | plain ngspice decks, one a bench, and the fixtures they share (benches/include); the sequencer's Icarus benches in benches/logic |
| lepbridgeamp/ | gm/ID sweep (gmid.py), sizing (sizing.py), raw-file reader (rawfile.py), measurements (measure.py), the post scripts of the benches (benchpost.py) with the chopped-mode measurements they share (chop.py), the settling and noise model with its command bench (model.py), the logic bench (logic.py), the cell mapping of the sequencer (cellmap.py), the recorded sweeps and cases (crossings.py, ladder_choice.py, floor.py, clock_floor.py, top_floor.py, power_up.py, noise_point.py) with the figure reading and signoff call that three of them share (recorded.py), the table that `make` prints (table.py), the operating-point table (operating_point.py), the datasheet and README results table (datasheet.py with its template datasheet.md.in) and their curves (plots.py) |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest cases, their inputs (tests/cases) and the planted faults (tests/faults) |
| doc/ | datasheet and sizing report (both generated), design review, design failures, curves and layout pictures |
| runs/ | recorded runs, each table with the values.csv that signoff wrote beside it where the README reads one |

## Open items

signoff/pending holds five rows and one item of our own. The stretch row input_noise misses its goal (doc/failures.md). The rows flow_violations, flow_slack_slow and flow_slack_fast wait for the sequencer's pass through the kit's stock OpenROAD flow, which is the next work, so the models configuration ends in SIGNOFF OPEN. Row sequencer_slow_clock waits for numerics that count right in bench clock at every corner. Every other row of the specification, and every other row of our own, is met with the OTA and the ladder extracted.

CI misses its budget of 25 minutes and 165 CPU-minutes, which would leave 15 of CI's 180 CPU-minutes for the blocks still to be drawn, by far on the machine of the latest runs. CI's run of commit 444a7df took 112 minutes (6,701 s) and the one before it 114, near its stop at two hours, and our clean-clone runs on a shared machine went past it (doc/failures.md, CI's cost, line by line). Row sequencer_slow_clock is missed at four corners in bench clock at the bench's own reltol, and counts right at every corner at a tenth of it, which CI's time does not allow. `make power-up`, the power-up with CHOP tied to VDD, has finished at tt and ss_cold, where it held, and ff_cold finished later and held too, ss_hot and ff_hot were stopped unfinished after nearly 3 hours of CPU each, so the datasheet keeps the rule that the host holds CHOP low at power-up.

The model (lepbridgeamp/model.py) is of the amplifier with CHOP = 0 and has not yet gained the chopped mode's residual offset, ripple and folded noise estimate. The item undrawn_blocks stands for the bias bank, the gain decoder, the test multiplexer, the nuller and the chopper driver, which are not drawn yet, so the whole-circuit rows run on their schematics with estimated wire loads, and signoff labels those rows "on the schematic" although the OTA and the ladder in them are extracted.
