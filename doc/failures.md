# Design failures

Each entry is a failure met while the design was built, found with one bench at one or more corners (`signoff sim`), with its cause and its fix. The netlist of each run (schematic or extracted) is named in the entry.

## Slew rate of 7.2 V/us on the rising edge at ss_cold

- **Seen:** slew bench, two-unit tail (20 uA), Cc of 2 pF: 8.4 V/us at tt and 7.2 V/us at ss_cold on the rising edge, against 8 V/us.
- **Cause:** during a rising edge the tail node follows INN up, and its capacitance (the pair's source junctions, its well and the divider) takes part of the tail current. M4 carried 16 uA instead of about 19 uA in a transient at tt. The MIM capacitance is also 11.5% high at the ss corners.
- **Fix:** the tail is three bias units (30 uA), and the sizing targets 15 V/us at tt. The rising edge now reads 11.0 V/us at ss_hot, its worst corner.

## Slow falling edge from the forward-biased well

- **Seen:** slew bench at tt, falling edge 8.9 V/us with the well on the divider, 12.2 V/us with the well tied to the tail.
- **Cause:** the divider (about 110 kOhm seen from the well) cannot move the well with the tail node on a 10 ns input edge.
- **Fix:** a 0.5 pF MIM unit from the tail node to the well carries the edge.

## Tail current at 0.7 V and ss_cold

- **Seen:** icmr bench at ss_cold, tail current at INP = 0.7 V at 74.5% of its value at 0.45 V with a well fraction of 0.13.
- **Cause:** about 50 mV are left across M5 at that corner, below the 80 mV a weak-inversion tail wants.
- **Fix:** a well fraction of 0.18, which the headroom tables choose as the best balance against the low end at ff_hot. The tail then holds 86.5% at 0.7 V. The tables still leave the full range short at both ends, and the icmr rows hold it.

## Phase margin at gain 2 at ff_hot

- **Seen:** loop bench with the three-unit tail and Rz of 1.2 kOhm: 48.5 degrees at gain 2 and 60 degrees at gain 1 at ff_hot.
- **Cause:** the gain-2 tap (20 kOhm) and the capacitance at INN put a pole near the crossover, and the zero of Rz sat too high to offset it.
- **Fix:** Rz places the zero at twice GBW (2.56 kOhm). Gain 2 now reads 52.9 degrees and gain 1 67.7 degrees at ff_hot.

## Buffer mode unstable with the tester load

- **Seen:** loop_test bench: 26 to 32 degrees with no buffer-mode parts, 41 degrees at ff_hot with 2 pF of Cc2.
- **Cause:** 50 pF on TEST behind a gate of tens of ohms brings the second pole down near 5 MHz.
- **Fix:** M7B and M6B add 50 uA in buffer mode, and Cc2 is solved from the phase-margin equation with the tester load (3.5 pF). The worst corner is now 48.3 degrees at ff_hot.

## First-stage gain of 30 dB with a 0.25 um pair

- **Seen:** open-loop operating point at tt, gm/gds of 35 for the pair at L = 0.25 um, about 30 dB of first-stage gain against the 38 dB of the plan.
- **Cause:** drain-induced barrier lowering of the short pfet.
- **Fix:** L = 0.3 um (gm/gds of 50), which the headroom tables still allow with the well bias. The first stage is 31.7 dB by the tables and the gain-8 error meets its row, but its margin at ff_hot is small (-0.94% against -1% at 3 sigma).

## Leakage of the test multiplexer's logic

- **Seen:** block bench of the test multiplexer at ff 125 C: about 2 uA from VDD with 0.15 um logic pfets.
- **Cause:** subthreshold leakage of short pfets at the fast hot corner.
- **Fix:** the logic pfets are 0.25 um long; the block now draws about 2 nA there.

## Phase margin read as 335 degrees for an unstable loop

- **Seen:** loop bench with the planted Miller fault: pm_deg = 335, so the row passed.
- **Cause:** the loop gain's phase rose at crossover (a right-half-plane pole), and the measurement added 180 degrees to a lead.
- **Fix:** measure.phase_margin reads the phase at crossover as a lag between -360 and 0 degrees, so a lead gives a negative margin. A test with a right-half-plane pole covers it, and the planted fault now reads -24.9 degrees.

## Gain-8 error with 6% of margin

- **Seen:** gain8 bench, 30 samples, schematic: -0.94% at ff_hot (mean and 3 sigma) against the row's 1.0%, before any wire was drawn.
- **Cause:** about 48 dB of loop gain at gain 8 (-0.40%), the REF source drop (-0.09%) and a ladder sigma of 0.136% add up at ff_hot, and extraction can only add capacitance.
- **Fix:** eight 20 kOhm units of two 10 kOhm halves with 1 pF across each unit. The schematic reads -0.68% at ff_hot (runs/ladder-choice.csv).

## Gain-2 phase margin of a larger ladder

- **Seen:** loop bench, schematic, ladder units of four times the area (5.73/173.9 um): 44.2 degrees at gains 2, 4 and 8 at ff_hot against the 45 degree row (runs/ladder-choice.csv).
- **Cause:** about 105 fF of substrate capacitance a unit delays the divider, and with the tap's resistance and INN's capacitance it puts a pole near the gain-2 crossover.
- **Fix:** an equal MIM across each unit. With 0.5 pF the margin came back only to 50.0 degrees, so the MIM is 1 pF, 3.3 times a unit's substrate and INN capacitance. The chosen ladder reads 56.9 degrees at ff_hot.

## Buffer-mode phase margin of 48 degrees

- **Seen:** loop_test bench, schematic: 48.1 degrees at ff_hot with seven Cc2 units, 3 degrees above the row before the TEST and OUT routes are extracted.
- **Cause:** Cc2 came from the phase-margin equation at 47 degrees, which left no room for the routes that extraction adds to the 50 pF path.
- **Fix:** the equation is solved at 55 degrees, which gives ten Cc2 units (5 pF). The bench reads 55.8 degrees at ff_hot on the schematic.

## Input-range bench void on an extracted OTA

- **Seen:** the icmr bench read the tail current as @m of the tail devices, which the extracted netlist renumbers, so every input_range row would have had no figure.
- **Cause:** a bench read inner devices by schematic name.
- **Fix:** the OTA has its own supply source in the open-loop fixture, and the bench takes the tail's loss over the input range from that current, scaled by the monitor current of one tail unit in TM 10. At ss_cold the tail holds 87.1% at 0.7 V (86.5% by the device names before).

## Ladder ratio off by 0.2% at ff_hot from tap-gate leakage

- **Seen:** ladder_ratio bench on the first drawing of the ladder, extracted: 0.204% at ff_hot against its 0.2% row, while 0.001% with the junction areas set to zero.
- **Cause:** the tap gates' source and drain strips were 0.7 um wide, and at 125 C the junction leakage of the off gates into tap1, tap2, tap4 and FB shifts the gain-8 tap.
- **Fix:** the gate diffusions are at the 0.29 um minimum and each FB diffusion is shared by two gates. The extracted ladder reads 0.10% at ff_hot, and spice/ladder.spice carries the halved FB-side areas, so the schematic agrees.

## Gain-8 sigma 20% lower on the extracted netlist

- **Seen:** gain8 bench at tt, 30 samples: sigma 0.118% on the schematic and 0.095% with the OTA and ladder extracted. offset_sigma moved from 1.37 to 1.32 mV (3.6%).
- **Cause:** sampling. Magic extracts every finger and every resistor half as a device of its own, in another order, and the kit draws each device's mismatch once, scaled by 1/sqrt(W L) (1/sqrt(w l) for a resistor body), so a finger of a tenth of the width draws sqrt(10) times the spread and the fingers average back to the unit's sigma. The same seed therefore gives other draws, and 30 samples estimate a sigma to about 13% (one sigma). With 300 samples at tt the two netlists agree within 10%: gain-8 sigma 0.096% (schematic) against 0.088% (extracted), offset sigma 1.30 mV against 1.39 mV. The kit's coefficients give 0.090% for the ladder alone.
- **Fix:** none needed in the extracted netlist. Both runs are `signoff sim signoff/lepbridgeamp.toml gain8` (and offset) `--corner tt --samples 300`, with and without `--schematic`.

## Model settling 30% short with the tap left out

- **Seen:** model bench at tt on the extracted OTA and ladder, gain-4 step of 200 mV: the transistors settle to 1% in 307 ns with 14% overshoot. A two-pole loop matched to the gain-4 loop gain's DC gain, unity-gain frequency and phase margin, closed with an ideal feedback factor of 1/4, predicts 216 ns (-30%). Fitting two poles and a zero over the crossover band instead predicts 237 ns (-23%).
- **Cause:** the tap pole. INN's capacitance loads the ladder tap, so the feedback factor falls from 0.25 to about 0.10 between 2 and 20 MHz. The loop gain carries that pole, but the response from INP is A/(1 + T) = (1/beta(s)) T/(1 + T), where the tap pole is a zero. The zero speeds the edge and raises the overshoot, and the first tail below the band then sets the 1% time. A small-step run (5 mV) gave the same shape, so slewing plays no part at gain 4. The slew and pole-fit terms were right.
- **Fix:** the model fits the OTA's own gain (OUT against INN in the probe's voltage run) with two poles, and the tap as a pole and a zero from T/A, over a hundredth to three times the unity-gain frequency. The model then reads 318 ns at tt (+3.8%), and within 4% of the transistors at all five corners (`signoff sim signoff/lepbridgeamp.toml model --corner C` for each corner).

## Model fit of the second pole without a bound

- **Seen:** model bench at ss_cold ran for over ten minutes in Python.
- **Cause:** the OTA's second pole lies above the fit band at ss_cold, so the least-squares fit drove it to 1e15 Hz and the step integration took steps of femtoseconds.
- **Fix:** the fit bounds the second pole at a hundred times the unity-gain frequency, where it no longer moves the band. The fitted loop keeps the measured phase margin within 1.1 degrees at every corner.

## Input noise of 50 nV/rtHz at 100 kHz

- **Seen:** noise bench, sign-off run of `make check` on the extracted OTA and ladder: 46.5 to 49.9 nV/rtHz at gain 8, worst at ss_hot, against the stretch goal of 30.
- **Cause:** flicker noise. The model's fit to the same spectrum gives a flicker term falling as 1/f^0.84 whose corner lies between 166 and 519 kHz over the corners, and a .noise run of the first cut with device contributions placed most of it in the mirror M3/M4, whose units are small and in weak inversion for headroom.
- **Fix:** none yet. A mirror of larger area would lower the mirror pole and cost phase margin at gains 2 to 8, and no attempt has been recorded. The stretch row gates nothing and stands in signoff/pending with its figure.

## Miller fault no longer applied to the drawn OTA

- **Seen:** the faults check of signoff/lepbridgeamp.toml ended in ERROR in a clean-clone CI run after the OTA was drawn, because the patch for miller_cap_wrong_node no longer applied to spice/ota.spice.
- **Cause:** the patch was written against the first-cut schematic, and once the OTA was simulated extracted, a change to the schematic alone would only have broken LVS.
- **Fix:** the patch moves Cc to the mirror node in spice/ota.spice and in layout/ota.py together, and the fault rebuilds the GDS. LVS matches and the loop bench reads -23.6 degrees at tt, so row phase_margin catches it.

## Chopped mode

The entries below were met while the chopped mode was built. Unless an entry says otherwise, the nuller, the chopper driver and the sequencer are schematic (the sequencer as the kit's standard-cell transistors), and the OTA and ladder are extracted where the entry says so.

### Bias currents of narrow mirror devices

- **Seen:** operating point of the first nuller alone (scratch bench, schematic, tt): 0.47 uA from a 2/1 pfet meant to copy a fortieth of the 80/1 VBP unit (0.25 uA), 0.66 uA from a 4/1 meant for 0.5 uA. The sinks then outran the pair and the folding nodes sat at 50 mV. VCM fell to 44 mV at ss_cold.
- **Cause:** pfet_01v8 below about 8 um wide carries far more current per width than the 80 um unit, so width ratios are no current ratios.
- **Fix:** every bias current of the nuller is a whole number of one measured unit (PMOS 8/2, 0.39 uA from VBP at all five corners, and an NMOS unit of 8/8).

### SAMPLE came out inverted

- **Seen:** null_loop bench, tt, schematic: the held levels sat 0.7 V below the integrator and the loop gain read 0 dB.
- **Cause:** SAMPLE was taken two inverters after the NAND of SAMPLE_IN and the enable, which is the NAND itself.
- **Fix:** SAMPLE through a transmission gate and one inverter, SAMPLE_B through two, as the phases are.

### A node named like a port

- **Seen:** scratch bench of the chopper driver, tt: 80 uA from VDD with the clocks stopped.
- **Cause:** ngspice node names are case-insensitive, so the internal NAND output sample_b was the port SAMPLE_B, and the NAND fought the output inverter.
- **Fix:** the node is sample_nand. A script listed every internal name of spice/nuller.spice and spice/chopdrive.spice that differs from a port only in case, and found none left.

### Non-overlap gap spread threefold over the corners

- **Seen:** scratch bench of the chopper driver with the nuller as load: gap from PH1 falling to PH2 rising of 7.4 ns at tt, 13.8 ns at ss_cold and 4.8 ns at ff_hot with an RC-starved inverter and cross-coupled NOR gates. With the resistor beside the switch and MIM delay capacitors it was 4.6 ns at ss_cold and 2.1 ns at ff_cold.
- **Cause:** the NOR gates' stacked pfets and an inverter's threshold set most of the delay, and they spread more than twofold between ss_cold and ff_hot. MIM (+17% at ss) and res_high_po (+12%) move the same way, so an RC of the two spreads 1.7 to 1.9-fold.
- **Fix:** NAND gating, a gap of an RC rise and an RC fall, each switched by a sharp edge so the two thresholds cancel, and delay capacitors that are pfets in accumulation (oxide capacitance, 115 to 135 fF for 16 um2 at every corner). The gap is now 2.41 ns (ff_cold) to 4.23 ns (ss_cold).

### Nulling loop gain read 0 dB through one line

- **Seen:** null_loop bench, tt, schematic: 0.13 dB at DC and a crossover of 0.9 kHz with the Tian probe on NULLP alone.
- **Cause:** the nulling loop is differential, and with NULLN still joined its half closes the loop around the probe.
- **Fix:** probe sources on both lines, facing opposite ways, and the loop gain from the differential voltages and the mean probe current.

### Residual offset from cascode mismatch behind the output chopper

- **Seen:** chop bench, tt, schematic, 5 mismatch samples, first folded cascode: residual offsets of -140 to +120 uV once extrapolated to the settled loop. 1 mV in series with one NMOS cascode's gate gave -45 uV of chopped offset on a nominal run, 1 mV on a PMOS cascode -3.6 uV, 1 mV on the pair nothing.
- **Cause:** the cascodes sit after the output chopper. Their VGS mismatch moves each folding node by that much at every chopper edge, which the folding node's conductance and capacitance turn into a demodulated current. With the pair at L = 0.3 um and five sinks on each folding node, 1 mV cost 45 uV.
- **Fix:** the pair is cascoded by pfets with their gates on VSS in the pair's well, the sinks are cascoded on the cascodes' gate line, the output and load choppers break before they make, and the cascodes are 16/4. 1 mV now costs 13.4 uV (NMOS) and 2.6 uV (PMOS) on a nominal run at tt, and the stage's gain rose from 50 to 78 dB of nulling loop gain.

### Preset through the hold switch

- **Seen:** chop bench, tt, mismatch: the record began 50 to 85 uV from the chopped equilibrium and drifted by up to 5 uV over the last 8 periods.
- **Cause:** the bench forced NULLP and NULLN and relied on SAMPLE to carry them to the integrator. At the operating point the stage's offset current (up to 0.1 uA) flowed through the hold switch and left the integrator 0.7 mV away. The plain mean of the two held phases was also off, since the aux pair is far from linear at the 70 mV that a held phase reaches.
- **Fix:** the bench forces the integrator's nodes too, and presets their difference by one secant step towards a nulled OUT from NULLP = NULLN, at the held phases' common-mode level.

### Ripple from the track window

- **Seen:** chop bench, tt, mismatch: OUT ripple of 0.59 to 1.37 mV peak to peak. With the window cut to the last 36 to 61 ns of SAMPLE_IN, 8 mV in series with one pair gate (nominal devices, tt) still gave 1.90 mV at CLK 4 MHz against 0.66 mV at 8 MHz.
- **Cause:** NULLP tracked the integrator through the whole count (125 ns) before each hold, so it followed a quarter of the integrator's triangle, which scales with the nuller's own offset. A window cut from the count's end grows with the clock's period.
- **Fix:** the driver opens the hold as SAMPLE_IN falls, at the middle of the half, and closes it after an RC of 21 to 30 ns. The hold is a transmission gate, since an nfet alone was 63 kOhm at ff_hot, where the outputs sit at 1.24 V. Benches that hold the chopper in one phase drive the nuller's SAMPLE pins themselves, because the driver has no static state with the hold closed.

### Offset that the chopper cannot remove at ff_hot

- **Seen:** chop bench, ff_hot, schematic, nominal: +7.7 uV in both held phases and +6.6 uV chopped, against 0.08 uV at ss_cold and 0.04 uV at tt.
- **Cause:** leakage into INN at 125 C drops across the gain-8 tap's 17.5 kOhm outside the nulling loop. The nuller draws 110 pA from INN there (1.9 uV). The rest comes from the feedback network.
- **Fix:** none. It is well inside the row's limit.

### Transient CPU time of bench chop

- **Seen:** chop bench, tt, schematic: 125 s of ngspice for 30 us at reltol 1e-5, 39,900 time points. With the OTA and ladder extracted a 20 us record took 81 s.
- **Cause:** the chopper's edges force short steps, about 650 to 1,300 points per microsecond, and the extracted OTA has several hundred devices.
- **Fix:** KLU, trtol = 40, reltol = 1e-4 and a 16 us record of which the last 8 periods are averaged: 28 s of CPU a run at tt (30 samples in 849 s with signoff's overhead). On three samples at tt, reltol 1e-4 moved the offset by at most 0.9 uV against 1e-5, and a 12 us record moved it by up to 3.7 uV against a 20 us record, from the loop's remaining settling. runs/chop-floor.md records the floor at a tenth of the reltol.

### Auxiliary pair in triode with its gates on ground

- **Seen:** ota_follower bench at ff_hot, row ota_follower_offset: 2.62 mV extracted and 1.56 mV schematic against 1 mV, while NULLP and NULLN were tied to 0 V until the nuller was wired in. The rising slew at ss_hot fell to 8.91 V/us extracted in the same state.
- **Cause:** with its gates at 0 V the auxiliary pair has almost no drain-source voltage (aux_tail 0.584 V, first 0.553 V at ff_hot), so M1A and M2A are in triode and unequal.
- **Fix:** NULLP and NULLN sit at the nuller's common-mode level VCM (0.47 V at ss_cold to 1.25 V at ff_hot) in every bench, with the nuller disabled when CHOP = 0. The follower row then reads 0.26 mV at ff_hot (extracted).

### Systematic offset with the auxiliary pair on

- **Seen:** offset bench at tt: -0.18 mV extracted and -0.15 mV schematic, against 0.03 mV before the auxiliary pair was added.
- **Cause:** the pair's 1.5 uA a side adds to the 15 uA of each side of the mirror, so M3 runs at 5.5 uA a unit while M6 keeps 5 uA, and VGS6 no longer equals VGS3. This is inferred from the sizes and not separated in a run.
- **Fix:** none. The offset stays far inside offset_sigma and offset_read, and the chopped mode nulls it.

### Latch-up distance in the source row with M5A beside the tail units

- **Seen:** `signoff run signoff/ota.toml`, Magic DRC: 58 markers of LU.3 (p-diffusion more than 15 um from an n-tap) in the 20 um fingers of the current source row, with M5A drawn at the row's right end.
- **Cause:** M5A's drain needs an aux_tail track, and one more track under the row moves its diffusion 0.8 um further from the tap ring below.
- **Fix:** M5A (four fingers of 6/1) sits at the right end of the cascode row, whose fingers are 10 um. Both DRC decks report no violation.

### Sequencer miscounts in ngspice with loose step control

- **Seen:** transient of the sequencer as the kit's transistors, CLK 8 MHz through 1 kOhm with 2 ns edges: at tt with the default options count bit 1 never rose. With trtol=1 alone, 88 of 354 sampled outputs were wrong at ff_hot. In the whole circuit (bench top_chop, now the chopped part of the top bench, tt) trtol = 20 gave 26 and trtol = 40 gave 141 wrong cycles of 189, and reltol 1e-3 with the default trtol gave 50 of 74, and a two-inverter clock buffer ahead of the cells did not cure trtol = 40.
- **Cause:** the standard cells' inner nodes carry about 1 fC, below ngspice's default chgtol, so the step control can step across a flop's latching. OpenSTA gives at least 0.27 ns of hold slack at every Liberty corner with 1.6 ns clock edges, so the circuit itself does not race.
- **Fix:** the whole-circuit bench runs at reltol 1e-4 with the default trtol, where the sequencer counts right, and its post script checks every cycle of PHI and SAMPLE against the count of CLK edges (figure sequence_errors, row sequencer_transistors). Bench chop, which drives the chopper driver from bench sources, keeps trtol = 40.

### Sequencer flops unknown when the switched supply returns

- **Seen:** scratch deck with the sequencer on a supply that ramps from 0 in 100 ns while CHOP is high and PD already low, transistor netlist: before any CLK edge, PHI and SAMPLE came up high at tt, and PHI, SAMPLE and EN all high at ss_cold.
- **Cause:** the clear came from CHOP, PD and MON alone. When the header returns the cells' supply after PD falls, nothing clears the flops while they power up.
- **Fix:** the chopper driver's CLEAR output, PD held on until VDDL is past its detector's threshold, drives the sequencer's PD pin. The same deck with PD held until after the ramp left every flop cleared at tt, ss_cold and ff_hot.

### Nulling loop too slow for the mode changes

- **Seen:** bench top_chop, since merged into the top bench, at tt (whole circuit, OTA and ladder extracted) with C_int of 5 pF: each change of gain, input or TM while chopping kicked the input offset by 0.3 mV (INP stepped at gain 1) to 1.2 mV (TM 01), and the kick decayed with a time constant of 7.8 us. Read 10 us after INP stepped to 0.2 and 0.7 V, the offset was -121 and +109 uV, against +/-100 uV, still settling.
- **Cause:** a nulling loop crossover of 21 kHz at tt (15.5 kHz at ss_hot), inside the plan's 10 to 30 kHz. Every such kick needs about five time constants, 40 to 50 us, before the chopped offset can be read, in the tester's procedure as in the bench.
- **Fix:** C_int halved to 2.5 pF between the outputs, which with the common-mode capacitors gives 26 to 55 kHz over the corners (35.6 kHz at tt) and a phase margin of 88 degrees. Row null_loop_crossover_high was set to at most a fifth of the lowest chopping frequency (100 kHz) instead of the plan's 30 kHz.

### Gain-4 step with the clock stopped

- **Seen:** model bench at tt (OTA and ladder extracted), the 200 mV step at gain 4 run a second time in the top cell with CHOP high and CLK stopped after two edges, so that the sequencer held EN high with the count at 0. OUT moved by up to 25 mV after EN rose and by 15 mV while the step had settled, and the 1% settling read 590 and 722 ns against 311 and 313 ns with CHOP low.
- **Cause:** the held state is not one the chopped mode ever sits in. NULLP and NULLN stayed within 0.1 mV, so the aux pair did not move OUT. With the hold forced closed as well, the integrator's common-mode level walked from its reset level of 0.83 V towards 1.2 V in 2 us and OUT moved alike. The integrator was not probed further.
- **Fix:** the gain-4 step with CHOP = 1 is taken in the chopped part of the top bench, with CLK running and the nulling loop settled (stretch row step_settling_chopped), and the model bench stays at CHOP = 0.

### Input noise raised by the auxiliary pair's current

- **Seen:** noise bench with CHOP = 0 (OTA and ladder extracted): 53.3 nV/rtHz at 100 kHz at tt and 53.5 at ss_hot, against 49.9 at ss_hot before the auxiliary pair was added. The stretch row input_noise was already missed.
- **Cause:** the auxiliary pair's 3 uA tail divides into the first-stage output and the mirror, so M3/M4 carry more current than the main pair gives them, and their flicker noise, which dominates, grows with it. A .noise run at 100 kHz at tt with device contributions put nearly all of the output noise in the twelve fingers of M3 and M4, and the nuller's EN clamps, the only nuller devices that reach the input with CHOP = 0, at 3.4 nV/rtHz together.
- **Fix:** none yet. The noise row stays pending, and the three attempts on the mirror are the next work.

### Sign-off run of 31 minutes

- **Seen:** `make signoff` in the working tree took 31 minutes on 8 cores and 170 CPU-minutes, against CI's 25 minutes. Before that, the operating points of the whole circuit took 3 s each: the default sparse solver failed its direct Newton iterations on the top cell with the sequencer's cells and converged only by gmin stepping (2,209 iterations for bench gain8's two operating points at tt).
- **Cause:** signoff started the benches in the order of the rows that read them, locked rows first, so bench top_chop, read only by rows of our own, started after bench chop's 150 runs, and its slowest corner (ff_cold, about 16 minutes) ran alone at the end.
- **Fix:** KLU for every run except .noise, which ngspice cannot solve with it (gain8's two operating points in 0.64 s, with the same figure). The chopped sequence became the second part of the top bench, whose row function_typical comes first, and its timeline lost 10 us: CLK starts 1 us before CHOP, the input-range segments last 10 us and the gain-4 step 3.4 us.

### CI at its CPU limit

- **Seen:** a clean-clone CI run with the chopped mode used 180.0 CPU-minutes (user plus sys) in 24 min 36 s, and the run before it 177.2, against CI's 180. Bench chop's 150 runs took about 80 of them and the top bench about 72. Cut at 185 us, the top bench's part with CHOP = 0 took 30 s at tt and at ff_cold. The rest went to the chopped part, at about 110 time points a CLK cycle, since the sequencer's cells switch at every edge.
- **Cause:** in bench chop each of the seven operating points spent 100 direct Newton iterations before it converged by gmin stepping. The top bench clocked the sequencer at 10 MHz for 4 us, where two chopping periods give the ripple.
- **Fix:** bench chop starts its operating points with gmin stepping (noopiter). Its figures came out the same to the last printed digit at all five corners, and each run is about a second shorter. The top bench's 10 MHz segment lasts 2.4 us, and the bench runs at vntol 1e-5 like bench chop. At ff_cold vntol alone moved each microvolt figure by at most 0.06 uV (top bench run outside signoff on its generated deck, OTA and ladder extracted). With both changes the bench took 1,066 s at ff_cold against 1,146 s, and 64 CPU-minutes over the five corners against 68. Against the CI run of 180.0 CPU-minutes the input-range offsets moved by at most 0.55 uV and the fitted offset_read_chopped by 1.8 uV, both at ss_hot. Looser numerics were tried and left. Device bypass broke bench chop's operating points, and gear integration took 8% longer on the top bench at ff_cold. trtol 80, chgtol 1e-13 and abstol 1e-10 each moved bench chop's offset on one sample at tt by 3.3 to 6.2 uV, and a trtol above the default makes the cells miscount (above).
- **Not yet met:** the clean-clone CI run of commit 0fdc78c, with the fix, used 188.3 CPU-minutes in 26 min 0 s, so the budget is still missed, and the 25 minutes as well. A clean clone of commit 82c0dbd, with the same benches, took 181.7 CPU-minutes in 25 min 4 s. benchpost now loads scipy only for the top bench's fits, which takes about 0.4 s of CPU from each of bench chop's 150 posts. The CPU time of a run depends on the load. One sample of bench chop at tt took 31.0 s of CPU alone, 35.0 s with four at once and 38.3 s with eight at once, as signoff runs them. The same deck run alone took 27.9 s and 31.2 s at two times of the same day. Shorter records in bench chop or shorter fit windows in the top bench would save more, but on the existing runs a 12 us record shrank the 3 sigma spread by up to 7 uV and an 8 us input-range window moved the ss_hot fit from -10.9 to -29.9 uV, so both would flatter the figures.

### Sequencer miscount at TM 01 entry in a shorter timeline

- **Seen:** top bench at ff_cold (`signoff sim`, OTA and ladder extracted, the other blocks from their schematics, the sequencer as transistors), with a trial timeline 3 us shorter than the committed one (CLK from 188.5 us, the settle window to 213 us, the 4 MHz segment of 4 us): 83 of 528 cycles wrong. The count jumped at the first CLK edge after TM switched to 01, 100 ns after it, and stayed shifted to the end. The other four corners counted right in the same timeline, and so did all five in the committed timeline, where TM 01 comes at the same point of the clock.
- **Cause:** step control, not an upset. The trial timeline was rebuilt from the record above (CLK from 188.5 us, the 8 MHz train to 213 us, 4 MHz for 4 us, 10 MHz for 2.4 us, every later time 3 us earlier) and run at ff_cold outside signoff, on the netlist that signoff had generated for the top bench (OTA and ladder extracted, the other blocks from their schematics, no CLK receiver yet), saving VDDL, SEQ_CLEAR, MON, BUF, the cells' clear and the inner nodes of the three count flops. At the bench's reltol of 1e-4 it miscounted in 83 of 528 cycles, as before. The first wrong count came at the falling CLK edge at 242.838 us, 33 ns after BUF rose: the flop of count bit 1 switched its output from 0 to 1 on a falling edge, which a rising-edge flop cannot do. Around it VDDL stayed between 1.903 and 1.982 V, SEQ_CLEAR and MON within 1 mV of ground and the cells' clear above 1.918 V, and the time step reached 0.5 ns in the middle of the clock's falling edge, where the flop's inner clock nodes switch, against steps of 20 to 40 ps around it. The same deck at reltol 1e-5 counted every one of the 528 cycles right, with the same supplies and clear. The runs took 69 and 88 CPU-minutes.
- **Fix:** none in the circuit, since nothing upsets the cells. The CLK receiver (below) now gives the cells edges of about 0.3 ns, and the top bench's count check fails every run that miscounts.

### Operating point of the noise bench through the transient fallback

- **Seen:** `signoff sim signoff/lepbridgeamp.toml noise` at every corner (OTA and ladder extracted): at ss_hot dynamic gmin stepping, true gmin stepping and source stepping failed, and the operating point came from ngspice's transient fallback, which signoff notes. That run left the OTA's buffer-mode switch node (switched2) at 0.097 V against 0.254 V in a converged operating point, and en_nv at 53.53 against 53.61 nV/rtHz.
- **Cause:** the bench needs the sparse solver, since ngspice has no .noise with KLU, and nodes that only leakage holds (off stacks in the decoder, the cells and the buffer-mode switches) leave its Newton steps badly conditioned.
- **Tried:** gmin stepping in 100 steps with no direct iterations (two corners fell back, and ff_cold moved by 0.06 nV/rtHz), 500 direct iterations (fell back), source stepping in 50 steps (had not finished after several minutes).
- **Fix:** gmin of 1e-11 S, ten times the default, with which gmin stepping converges at all five corners. en_nv moved by 0.001 nV/rtHz or less at four corners. The noise bench now prints the nets that set its operating point, and `make noise-point` compares them with the top bench at the same state (runs/noise-point.md).
- **Seen again:** the model bench's own .noise deck, which had the sparse solver but the default gmin, still took its operating point at ss_hot from the transient fallback in the clean-clone CI run of commit 39a98be, where no note showed it. Its fit gave 23.28 uV rms from 10 Hz to 10 kHz, and the same deck with a gmin of 1e-11 S, converged by true gmin stepping, 23.30 uV rms (run outside signoff on the netlists that signoff had generated, OTA and ladder extracted).
- **Fix:** the model's .noise deck takes the same gmin. The noise bench's post script and the model bench both fail a run whose ngspice log shows the transient fallback.

### Slow CLK edges at the standard cells

- **Seen:** the design review's whole-circuit case (Fourth review, finding 47) with CLK at 8 MHz, 10 ns edges and 45% duty at the benches' reltol of 1e-4: PHI lasted 5 to 12 clocks instead of 8 at every corner. The cells' Liberty allows at most 1.5 ns of input transition, and the pin's edge, through 1 kOhm and the pad route, was several times that.
- **Cause:** the sequencer's clock pins took CLK from the pin directly, so the count rested on edges that no corner of the cells was characterised for, and on step control across each slow edge.
- **Fix:** a receiver in the chopper driver on VDDL, a Schmitt trigger of stacked 2/0.25 um pfets and 1/0.25 um nfets with feedback devices, and a buffer into CLK_SEQ. In a scratch bench of the receiver alone at the five corners (a slow triangle, and 4 MHz with 20 ns edges through 1 kOhm into 15 fF) its thresholds were 1.00 to 1.20 V rising and 0.45 to 0.73 V falling, its hysteresis 0.43 to 0.61 V, its output edges 0.14 to 0.27 ns and its delay about 3.5 ns. Bench clock runs the whole circuit with CLK at 4 and 10 MHz, 20 ns edges and 60% and 40% duty (below, Sequencer cleared by slow CLK edges in ngspice), row clock_receiver_transition holds the receiver's slowest output edge to 1.5 ns, and `make clock-floor` runs bench clock at every corner at a tenth of the reltol (runs/clock-floor.md).

### Chopped offset read before the nulling loop had settled

- **Seen:** the design review worked out that bench chop, which started the integrator at the static null of the two held phases and averaged 8 to 16 us, read 0.92 (tt) to 0.85 (ss_hot) of the settled offset, since the nulling loop relaxes with a time constant of 4.3 to 5.8 us.
- **Cause:** the static null of the held phases is not the null of the chopped loop.
- **First attempt:** two shots of two periods in transients of their own, from the static preset and from 1 mV above it, and a record of eight periods from the zero of the line through their drifts. `make floor` on ten samples at tt and at ss_hot (the draws before the CLK receiver was added) put the shot figure within 1.8 uV (tt) and 2.9 uV (ss_hot) of a 46 us record from the static preset, but the record of ss_hot sample 5 drifted as 2.1 uV of input offset would make and failed the post script's check. Its first two periods read 50 and 37 uV against 14 uV settled.
- **Cause of that:** the common modes of the integrator and the hold, which no preset sets. In the chopped steady state they lie up to 10 mV from the held phases' mean at ss_hot, a millivolt of the hold's moves the offset by about 30 uV, and they ring for several periods, so every new transient started them again from the operating point.
- **Second and third attempts:** the common modes preset from the end of a first run of two or three periods, then the shots and the record in transients of their own, with a second record from a Newton or secant step where the first record's early drift was off. 12 of 20 records needed the second record, and records still drifted by up to 2.5 uV of input offset, since each new transient started the ringing again.
- **Fourth attempt:** one transient for everything. At 1 us both common modes are moved to the integrator's mean over the first period, and floating sources set the integrator's difference and the held difference for 0.3 ns at 5, 7 and 9 us, for the two shots and the record, while every other state runs on. The second shot starts where the first shot's drift points with a decay of 0.82 a period, at least 0.2 mV of state away. At trtol 40 some records still failed the check in every set of runs made while this was tuned (two of the first twelve runs of `make floor`, two of four samples run alone), several from single chopper edges at which the integrator's difference kinked by 20 to 40 uV (tt sample 2 at 16.24 us).
- **Cause of those:** step control. With trtol 40 the step grows across the chopper's edges. Run outside signoff on the netlists that signoff had generated, trtol 10 and 20 agreed within 0.3 uV on tt samples 1 and 2, while trtol 40 moved their offsets by 6.5 and 15 uV, and the bench as committed before (static preset, 16 us record) read 19.3 uV at trtol 40 against 3.2 uV at trtol 20 on tt sample 2. The numerical floor that runs/chop-floor.md recorded before (4.3 uV) changed reltol alone and kept trtol at 40, so it did not show this.
- **Fix:** the fourth attempt at trtol 20, with which those records passed the check. A run takes 35,000 to 38,000 Newton iterations, against 26,000 for the bench as committed before at trtol 40 and 34,000 to 35,000 for that bench at trtol 20, so about 40% more CPU than before, nearly all for trtol.

- **Seen afterwards:** the clean-clone CI run of commit c6f7413, 30 samples at every corner. Of the 123 records that finished before the run was stopped, one (ss_hot sample 15) drifted as 2.27 uV of input offset would make and failed the post script's check, and one (ss_cold sample 9) passed at 0.9999 uV. Its first record had started 13 uV of offset from the steady state, which the line through the two shots had not found within the record's tolerance.
- **Fix:** a second line step. The deck estimates the record's drift at 17 us as the post script does, from the shots' decay and the input offset a volt of state. Where it exceeds half the limit, the line through the second shot and the record's first two periods gives a new zero, and eight more periods from 17 us are the record. 8 of the 108 records read in that run would have taken it, so a run costs about 4% more on average. The figures of a run without the second step are unchanged (ss_hot sample 1: 7.39312 against 7.39313 uV).

### Sequencer cleared by slow CLK edges in ngspice

- **Seen:** the clean-clone CI run of commit c6f7413, top bench, OTA and ladder extracted: EN fell and rose again during the 4 and 10 MHz trains with 20 ns edges at every corner, 3 to 21 times, and at ss_hot the post script found no whole chopping period in the 4 MHz window and stopped. At tt the count check still passed, because it ran only to EN's first fall, over 205 of the 544 cycles. In the saved points the flops changed state, or were cleared together, within one step of 0.6 to 0.7 ns while the pin's CLK ramped through about 0.6 V rising or 1.1 V falling, with CLK_SEQ steady.
- **Cause:** step control. A scratch deck of the chopper driver and the sequencer alone, on the netlist that signoff had generated, with the same trains and the bench's options, was cleared and miscounted at ss_hot in the same way. It counted all 98 cycles right at reltol 1e-5, or at reltol 1e-4 with chgtol 1e-15 or 1e-16. The cells' inner nodes hold about 1 fC, a tenth of ngspice's default chgtol, so the truncation test does not see a flop flip within a step. A maximum step of 1 ns did not cure it (21 wrong cycles), nor did gear integration (46), nor the sparse solver in place of KLU. A version with the receiver's Schmitt stage on a header of its own, so that its crossover current left VDDL, was still cleared (7 wrong cycles), so that current does not cause it.
- **Fix:** the slow-clock case moved to bench clock, a whole-circuit run of 9 us with CLK at 4 and 10 MHz, 20 ns edges and 60% and 40% duty from before CHOP rises, at chgtol 1e-15. In the scratch deck chgtol 1e-15 took twice the time points of the default, so the top bench, whose chopped part is 70 us long, keeps the default, and its 4 and 10 MHz trains are back to 2 ns edges. The top bench's count check now runs to CHOP's fall whatever EN does, so a clear or a new entry counts as wrong cycles.
- **Not yet met:** in the clean-clone CI run of commit bcda03b, bench clock counted right at ss_hot only. At tt, ss_cold, ff_cold and ff_hot 32 to 35 of 46 or 47 cycles were wrong, and at every one of those corners but ss_cold EN fell and rose again three to five times with CHOP high. The scratch deck that chgtol 1e-15 had cured held only the chopper driver and the sequencer, and the bench was tried at ss_hot alone before the run. `make clock-floor`, bench clock at tt at reltol 1e-5 with chgtol 1e-15, counted all 46 cycles right (runs/clock-floor.md), so we still took the miscount for step control, though then at tt only. Row sequencer_slow_clock stands in signoff/pending with its figure. The other four corners followed (Attempts on the numerics and Where it stands, below).
- **Second look:** the scratch deck of the chopper driver and the sequencer (CLK at 8 MHz with 2 ns edges, then 4 MHz and 10 MHz with 20 ns edges and 60% and 40% duty, then 8 MHz again, 98 cycles from EN's rise), run at the other four corners at the bench's options, was cleared or miscounted at all four (1 to 23 wrong cycles before EN first fell). The tt run saved every node to 6.4 us. At 5.7545 us, with the pin's CLK at 0.40 V on a 20 ns rising edge and CLK_SEQ steady at 0 V, a step of 2.18 ns was followed by one of 0.41 ns in which the flop of count bit 1 went from 1.80 to 0.12 V and the master latch of the PHI flop flipped with it. Neither flop's clock or reset pin moved by more than 20 mV, which VDDL's dip of 25 mV in the same step accounts for, and inner nodes of the flops read 2.28 V and -0.47 V in that step. A latch whose inputs hold still cannot flip, so this is the solver stepping onto the other state of a bistable node, not an upset of the circuit. The kit's netlist of the cells gives their transistors no junction areas, so the inner nodes carry only gate and overlap charge.
- **Attempts on the numerics:** each on the scratch deck at the five corners, reltol 1e-4 and vntol 1e-5 unless named, the runs taking 240 to 375 s of CPU at the bench's options on a shared machine, so the ratios below are rough. A corner counts right when all 98 cycles match the count and EN stays high.

  | options | corners that count right | CPU against the bench's options |
  |---|---|---|
  | chgtol 1e-15, the bench's | ss_hot | 1 |
  | chgtol 1e-16 | ss_hot | 1.3 to 1.5 |
  | chgtol 1e-15, abstol 1e-14 | ss_hot | about 0.8 |
  | chgtol 1e-15, cshunt 1 fF on every node | tt, ss_hot | about 1 |
  | chgtol 1e-15, gmin 1e-10 or rshunt 1e12 (ss_cold and ff_hot only) | neither | about 0.9 |
  | chgtol 1e-15, itl4 100 (tt to 6.4 us only) | none, the same step as without | 1 |
  | chgtol 1e-15, trtol 1 | all five | 1.4 to 1.8 |
  | reltol 1e-5, chgtol 1e-15 | all five (ss_hot without chgtol) | 1.6 to 1.8 |

  Only a tighter truncation test as a whole cures it. trtol and reltol scale every tolerance of that test, while chgtol only lowers its floor, and abstol, Newton's iteration limit and extra node capacitance or conductance did not cure it. `make clock-floor` now runs bench clock at a tenth of its reltol at every corner, on the whole circuit with the OTA and ladder extracted (runs/clock-floor.md). It counted all 46 cycles right at all five corners, with the receiver's slowest edge at 0.361 ns (ss_cold), and took 2.0 to 2.2 times the time points of the CI run of commit bcda03b, about 15 to 20 minutes of CPU a corner on a shared machine, as read from the process list.
- **Where it stands:** the count holds in the slow-clock case at every corner wherever the truncation test is tight enough, and misses at the bench's own numerics at four corners. In CI bench clock's five runs start after bench chop's 150 and end the sign-off run, and CI's run of commit 444a7df took 112 minutes (6,701 s) in all, and the one before it 114, against its stop at two hours, so a bench clock of twice the CPU would take CI past that stop. Row sequencer_slow_clock therefore stays in signoff/pending with its figure at the bench's numerics.

### CI's cost, line by line

- **Seen:** CI's run of commit c6f7413 failed after 99 minutes (5,957 s). Our clean-clone CI run of commit bcda03b took 144 min 16 s on 8 cores and 839 CPU-minutes (832 min 58 s user, 5 min 54 s sys), against the 25 minutes and 165 CPU-minutes that the chopped mode's work set. It shared the machine throughout with `make power-up` and `make clock-floor`, at low priority for its first hour. It failed only on the three flow rows and sequencer_slow_clock, with the three planted faults caught.
- **Extracted nodes:** the top bench cut at 205 us at ff_cold, run alone outside signoff on the netlists that signoff had generated, took 1,133 s of CPU with the OTA and ladder extracted (4,432 equations, 33,889 time points, 184,423 Newton iterations) and 800 s on their schematics (3,275 equations, 33,878 time points, 188,301 iterations). The time points and iterations are the same, and the CPU grows with the equations, 1.42 times for 1.35 times. Two samples of bench chop at ff_cold took 373 s extracted against 236 s on the schematic (1.58 times), run beside other work.
- **This machine:** one sample of bench chop as committed before the shooting took 89 s of CPU at tt alone, against 31 s on the machine where the budget was set, so this machine runs ngspice about 2.9 times slower. The figures below are from this machine.
- **Today, by bench:** wall time of each run from its netlist to its post log in the CI run of commit bcda03b, one thread a run, so close to its CPU time on a full machine:

  | bench | runs | minutes, all runs | longest run, minutes |
  |---|---|---|---|
  | chop | 150 | 627 | 8.4 |
  | top | 5 | 287 | 75.1 |
  | clock | 5 | 56 | 13.1 |
  | gain8 | 150 | 20 | 0.3 |
  | icmr | 5 | 15 | 4.9 |
  | slew, nuller_input, loop, testbuf, offset, null_loop, well_pnp, noise, loop_test, supply and psrr | 76 | 30 | 2.0 |
  | all | 391 | 1,034 | |

  Bench chop's runs grew from about 0.5 to about 4.2 minutes each, 2.9 times from the machine and the rest from trtol 20 (about 40%), the shots and the second line step, and the load of `make power-up` beside it. The ota and ladder configurations take a few minutes beside the models configuration.
- **Drawings to come:** the OTA's 111 and the ladder's 32 schematic devices added 1,157 equations when extracted. The bias bank (13 devices), decoder (36), test multiplexer (39), nuller (102) and chopper driver (124) hold 314 more. At the same rate they would add about 2,500 equations to the top cell's 4,432, about 55% more CPU for every whole-circuit run, and the nuller and chopper driver about 40% more for each run of bench chop. We take 20 to 70% as the range until each block is drawn.
- **Not met:** CI's time and CPU budget. CI's run of commit c6f7413 took 99 minutes, and ours of commit bcda03b, which adds bench clock and the second line step, 144 minutes on a shared machine, near or over CI's stop at two hours. On 2 cores it would take several times as long. No saving was made that shortens a settled window or drops a sample or corner. The clean-clone CI run of commit 39a98be, with the same benches, took 150 min 51 s and 867 CPU-minutes (860 min 51 s user, 6 min 14 s sys), sharing the machine with five runs of `make power-up`, at normal priority for its first 70 minutes and at low priority after. Its benches ran for 1,068 minutes in all, bench chop's 150 runs for 503 of them and the top bench's five for 417, with the top bench at ff_cold the longest run at 97 minutes. The clean-clone CI run of commit b7b93b6, with the machine to itself but for four runs at the lowest priority, took 109 min 35 s and 784 CPU-minutes (778 min 52 s user, 5 min 25 s sys), so even alone on 8 cores CI comes within about ten minutes of its stop at two hours.

### gm/ID sweeps timed out on a loaded machine

- **Seen:** `make` in a fresh clone with an empty HOME, run at low priority beside the clean-clone CI run of commit bcda03b and `make power-up`: all ten gm/ID sweeps stopped at their 600 s time-out and make failed before any bench.
- **Cause:** lepbridgeamp/gmid.py limited each ngspice sweep by wall-clock time, which a loaded machine stretches without bound.
- **Fix:** the sweeps have no time-out; each is a fixed count of points. `make` in a fresh clone of commit f141400 then built the tables, the sizing report, both layouts and the sequencer and started the top bench at tt, and was stopped there after 33 minutes for want of time, so finding 48's check of the README's first command is not finished.
- **Seen again:** `make` in a fresh clone of commit 2faf7fc with an empty HOME, at the lowest priority beside `make power-up`, `make clock-floor` and the clean-clone CI run of commit 39a98be, built the tables, the sizing report, both layouts and the sequencer again, and then failed when the top bench at tt reached its time-out of 110 minutes of wall time with 22 minutes of CPU. That was the run's priority, not the Makefile, but the README's first command has still not been seen to finish in a fresh clone.

### make stopped at the first bench with a missed row

- **Seen:** `make` in a fresh clone of commit 444a7df with an empty HOME, at normal priority beside five runs of `make power-up`, built the tables, the sizing report, both layouts and the sequencer and ran the typical benches at tt in order, the top bench in about 40 minutes. It stopped at bench clock, whose row sequencer_slow_clock missed at tt (35 wrong cycles of 47, as in the sign-off runs), after 79 min 24 s and 151 CPU-minutes. null_loop and nuller_input did not run, and no table was printed. The clone's files were unchanged after it.
- **Cause:** each typical bench was a make target that failed with its signoff sim, so the first bench with a missed row ended the run.
- **Fix:** each typical bench leaves signoff sim's exit status beside its folder, every bench runs, the table of all their rows is printed, and make then fails naming the benches whose signoff sim failed. While sequencer_slow_clock misses at tt, the README's first command therefore ends in an error that names bench clock. The fixed Makefile has not yet been run in a fresh clone.

### Power-up with CHOP high not finished

- **Seen:** `make power-up`, the whole circuit powering up with CHOP tied to VDD at all five corners, ran each corner for 88 minutes of CPU without finishing its 60 us and was stopped. An earlier attempt had stopped at its time-out of 120 minutes.
- **Cause:** the 10 us supply ramp with the sequencer's cells switching, and 50 us of chopping with the cells as transistors, cost more than a top bench a corner on this machine.
- **Fix:** none yet. runs/power-up.md is not made, and the datasheet keeps the rule that the host holds CHOP low at power-up.
- **Seen again:** a second `make power-up`, at first beside scratch runs and `make clock-floor` and then at low priority beside the clean-clone CI run of commit 39a98be, finished at ss_cold alone, after 3 h 51 min and about 133 minutes of CPU, with the OTA and ladder extracted, the other blocks from their schematics and the sequencer as the kit's standard-cell transistors. There EN rose at 7.11 us, while VDD was still ramping, and stayed high, the count held in all 400 cycles from 10 us to the end, the chopped offset settled 4.6 us after VDD reached its level, to -0.06 uV with nominal devices, and the nulling loop's time constant was 3.72 us. The other four corners, each at about 130 minutes of CPU, reached the run's time-out of 240 minutes of wall time and were stopped, so runs/power-up.md, which needs every corner, is still not made.
- **Fix of the time-out:** the run's time-out is now 600 minutes, since signoff counts it in wall time and a shared machine stretches it. The next run needs the machine to itself for about two and a half hours, and until then the datasheet keeps the rule that the host holds CHOP low at power-up.
- **Third run:** `make power-up` of commit 444a7df, at normal priority with the machine to itself but for a fresh-clone `make` and `make top-floor`, finished at ss_cold after about 2 h 5 min of CPU and at tt after about 2 h 15 min, and both held. At tt EN rose at 5.49 us, the count held in all 400 cycles, the offset settled 7.0 us after VDD reached its level, to -0.10 uV, and the loop's time constant was 4.28 us. ss_cold gave the figures of the second run to the printed digit. ss_hot, ff_cold and ff_hot had taken about 2 h 31 min of CPU each without finishing their 60 us when the clean-clone CI run of commit b7b93b6 needed the machine, and were put at the lowest priority. ff_cold finished in that run's last minutes and held: EN rose at 5.73 us, the count held in all 400 cycles, the offset settled 9.2 us after VDD reached its level, to +0.09 uV, and the loop's time constant was 2.06 us. ss_hot and ff_hot were stopped unfinished after about 2 h 52 min of CPU each. runs/power-up.md is still not made, and the rule stays.
