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
