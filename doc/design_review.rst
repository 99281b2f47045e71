Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second
reading added four cases. Each finding below is stated as its failing case, with the fix
the design carries and the test or run that covers it. The figures of the failing cases
are the reviews' hand calculations; figures of the fixes come from doc/sizing.md (tables)
or from the run recorded in runs/signoff-schematic.md (schematic). Rows are those of
signoff/lepbridgeamp.toml and its locked limits. "Schematic" means that the covering run
simulates the hand-written netlists; no block is drawn yet.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A settling model built from gain-1 GBW and p2 has no term for the gain-4 tap pole
       (15 kOhm with about 0.23 pF at INN) and predicts 1% settling about 18% long.
     - serious
     - The model fits a two-pole OTA and the tap's pole and zero to the gain-4 loop-gain run
       at its corner. Left out, the tap pole costs 30% at tt (doc/failures.md).
     - Row model_settling at every corner, extracted (doc/datasheet.md).
   * - 2
     - A gain taken from one bridge state carries the offset: 0.8 mV over 50 mV is 1.6%.
     - serious
     - The top bench takes REF - 50 mV and REF + 50 mV at every GAIN code and uses the
       slope. M3, M4 and M6 are units of one device at one density.
     - Rows function_typical and function; row offset_sigma.
   * - 3
     - The phase-margin equation without Rz gives a small Cc, and then ID1 of about 4 uA
       and a margin near 50 degrees once the mirror pole and C1 count.
     - serious
     - sizing.py solves the Rz form at 73 degrees and takes the larger of that Cc and
       2 ID1/SR. It reports the slew check ratio. A test reproduces the worked example
       of the slides, including its check figure of 0.091.
     - tests/test_sizing.py; rows phase_margin and phase_margin_gains.
   * - 4
     - A 10 to 90% slew window reads the linear tail and sits on the limit at ss_hot.
     - minor
     - Slew is the slope between 10% and 40% of each edge.
     - Rows slew_rise and slew_fall; tests of the slope measurement.
   * - 5
     - At gain 8 with 3 sigma of offset the output reaches 0.175 and 1.025 V.
     - minor
     - Headroom and loop gain are set at those ends.
     - Row gain_error_gain8, 30 samples at every corner.
   * - 6
     - pfet_01v8 needs about 1.25 V of VSG at L = 1 um at ss -40 C, so a plain pair cannot
       sit at REF = 0.6 V from 1.62 V.
     - serious
     - A 480/0.3 um pair a side in weak inversion, its own n-well forward biased by 0.18
       of the tail voltage from a divider on the common source. The choice is made from
       the headroom tables in doc/sizing.md.
     - Bench icmr at every corner (rows input_range_tracking, input_range_tail,
       input_range_loop_gain and input_range_bandwidth); every row at ss_cold and ff_hot.
   * - 7
     - With no current path the IBIAS pin runs towards the source's 10 MOhm limit on a
       supply ramp and after power-down.
     - serious
     - IBIAS drives a self-cascode NMOS diode with both gates on the pin, which conducts
       with VDD at zero. There is no bias loop.
     - Top bench from a supply ramp; rows bias_pin and wake.
   * - 8
     - Signal gates sized for DC are nearly off at ss -40 C and 1.62 V, which puts a pole
       inside the loop.
     - serious
     - Every signal gate is sized at ss -40 C and 1.62 V. The nfet carries 0.2 to 0.7 V
       alone, and tap and input gates stay under 1 kOhm, the TEST gate under 200 ohm.
     - Rows phase_margin, phase_margin_gains and test_buffer_error at ss_cold.
   * - 9
     - Doubling M7 but not M6 in buffer mode shifts VGS6 and the offset read in that mode.
     - minor
     - M6B is switched in with M7B at the density of M6.
     - Row offset_read.
   * - 10
     - A cascoded sink cannot bias VCP at ss -40 C, and M7 falls into triode.
     - minor
     - VCP comes from a 20 kOhm drop and a diode replica of M7C, fed by a plain long
       nfet with about 0.37 V of room at ss_cold by the sizing tables.
     - Rows gain_error_gain8 and slew_rise at ss_cold.
   * - 11
     - The gain line named the OTA gain without the ladder, which halves the second
       stage gain at ff_hot.
     - minor
     - ID6 is set from the second-stage gain into the 80 kOhm ladder.
     - Row gain_error_gain8; the loop bench prints the loop gain at every gain.
   * - 12
     - The 10 ohm REF source carries the ladder current, about -0.09% at gain 8.
     - minor
     - Its own line of the error budget; the bench reference is fed through 10 ohm.
     - Rows gain_error_gain8 and function.
   * - 13
     - The noise budget left out flicker noise of M3 and M4.
     - minor
     - Flicker is in the budget, and the stretch row is expected to print unmet.
     - Stretch row input_noise, printed and gating nothing.
   * - 14
     - The mirror doublet costs 12 to 14 degrees that a 65 degree equation target ignores.
     - minor
     - As finding 3; the loop bench measures the margin with every pole present.
     - Rows phase_margin and phase_margin_gains.
   * - 15
     - Gains 2, 4 and 8 had no stability row, while the gain-2 tap pole costs about
       20 degrees at ff_cold.
     - serious
     - The loop bench runs every gain; Rz puts a zero at twice GBW against the tap pole.
     - Row phase_margin_gains.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Power-down pulls VBP and VCP up but leaves the NMOS mirror gates on the IBIAS diode,
       so the mirrors draw about 20 uA from VDD and IDDQ hides defect currents.
     - serious
     - In power-down a transmission gate parts the mirror gates from the pin and an nfet
       grounds them. The input diode stays on the pin.
     - Row iddq (at most 1 uA, at least -10 nA, every corner).
   * - A2
     - No row held the test-mode readings, so a decoder slip or a dead monitor gate passed.
     - serious
     - The top bench reads the offset in TM 01 with the bridge away from REF and GAIN 11,
       and the monitor current with the tester holding TEST at 0.6 V.
     - Rows offset_read (offset read less the gain-1 offset, within 0.5 mV),
       monitor_current (9 to 11 uA), iddq and wake.
   * - A3
     - The icmr bench reported good tracking at 0.7 V with the tail collapsed.
     - serious
     - The bench also measures the tail current, the loop gain and the unity-gain
       frequency at 0.2, 0.45 and 0.7 V. The case held: with a well fraction of 0.13 the
       tail fell to 74.5% at 0.7 V at ss_cold. A well fraction of 0.18 holds 86.5%.
     - Rows input_range_tail, input_range_loop_gain and input_range_bandwidth.
   * - A4
     - Upper limits only on signed figures let a low gain, a TEST below OUT or a short
       model settling time pass.
     - minor
     - top.gain_error_pct and testbuf.error_mv are magnitudes, the worst chosen by
       magnitude. The model's settle_error_pct is one too, its worst taken by magnitude
       over both edges.
     - Tests of gain_error_pct and worst_by_magnitude with a -3% error, and of
       settle_error_pct with a model 15% short and 10% long, in both orders.

Findings of the review of the first cut
---------------------------------------

A review of the first cut read its netlists and the waveforms of the top bench at tt, ss_cold
and ff_hot, and a further reading set the margin and layout plan against the netlists, the
benches and the sign-off rules. Figures of the fixes name their run; "schematic" and
"extracted" say which netlist the run simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The gain-8 error kept 6% of margin: -0.94% at ff_hot (mean and 3 sigma), from about
       48 dB of loop gain, the REF drop and a ladder sigma of 0.136%. The drawing cannot add
       DC gain.
     - serious
     - The ladder is eight 20 kOhm units, each two 10 kOhm halves, with 1 pF across each unit
       (finding 19). The second stage gains about 3 dB, the REF drop halves and the ladder
       sigma falls to about 0.09%. The choice and its figures are in doc/sizing.md, section
       Ladder.
     - Row gain_error_gain8 at every corner, 30 samples, schematic and extracted
       (runs/ladder-choice.csv; doc/datasheet.md from the sign-off run of make check,
       -0.652% at ff_hot extracted).
   * - 17
     - The buffer-mode phase margin was 48.3 degrees at ff_hot, and the TEST and OUT routes
       add capacitance on the 50 pF path.
     - serious
     - Cc2 is solved from the phase-margin equation at 55 degrees (the row plus 10) and grows
       from seven to ten 0.5 pF units.
     - Row phase_margin_test_buffer at every corner, extracted (doc/datasheet.md from the
       sign-off run of make check, 56.7 degrees at ff_hot).
   * - 18
     - The icmr bench read the tail current by schematic device names, which extraction
       renumbers, and benches/include/open_loop.spice left out the route loads between blocks.
     - serious
     - The OTA has its own supply source in the open-loop fixture. The icmr bench takes the
       tail's loss over the input range from the OTA's supply current and scales it by the
       monitor current of one tail unit in TM 10, read at TEST. The route loads moved from the
       block schematics into the top cell, and open_loop.spice carries the same loads.
     - Rows input_range_tracking, input_range_tail, input_range_loop_gain and
       input_range_bandwidth at every corner, on the extracted OTA; row phase_margin_gains.
   * - 19
     - Four times the ladder area, or 20 kOhm units, adds substrate capacitance and tap
       resistance, and the gain-2 margin falls below 45 degrees (44.2 degrees at ff_hot for
       four times the area, runs/ladder-choice.csv).
     - serious
     - Every candidate was run with gain8 and loop together at ff_cold and ff_hot. The chosen
       ladder carries an equal MIM across each unit, 3.3 times a unit's substrate and INN
       capacitance, which keeps the divider's ratio flat with frequency.
     - Rows gain_error_gain8 and phase_margin_gains; doc/sizing.md, section Ladder.
   * - 20
     - Eight single units cannot put R1 at the centre of the row.
     - minor
     - Every unit is two identical halves, and the halves of unit Rk sit at positions 8 - k and
       7 + k of sixteen, so a linear gradient cancels at every gain.
     - Extracted row gain_error_gain8; layout/ladder.py; doc/sizing.md.
   * - 21
     - Capacitance-only extraction hides wire resistance in the ratio path; 10 ohm in series
       with a 10 kOhm R1 is -0.09% at gain 8.
     - serious
     - Straps in the current path are met1 or wider, with no li1 jumper, and every half has
       the same heads. Each strap in R1's path and the REF route are estimated by hand in
       doc/sizing.md, and the gain budget carries them. With 20 kOhm units an ohm in series
       with R1 is -0.0044%.
     - Extracted row gain_error_gain8; doc/sizing.md, section Ladder.
   * - 22
     - LVS fails on a dummy that shares a signal diffusion with its gate on a rail, and on a
       port that no device uses (PD_B of the OTA).
     - serious
     - Every dummy has all its terminals on one net, so LVS drops it. PD_B left the OTA's
       ports.
     - LVS of signoff/ota.toml and signoff/ladder.toml.
   * - 23
     - The forward-biased pair well with the p+ sources and the substrate is a vertical PNP
       whose collector current leaves the tail.
     - minor
     - A bench outside the signal path (benches/well_pnp.spice) copies the tail and well
       voltages at INP = 0.7 V onto the kit's pnp_05v5, 24 emitters of 3.4 x 3.4 um for the
       pair's 278 um^2 of sources. It draws 0.29 nA at ff_hot (schematic, runs/well-pnp.md),
       about 0.001% of the tail, so the well fraction stays.
     - Row well_pnp_collector (at most 600 nA, 2% of the tail) at every corner.
   * - 24
     - The Miller capacitors put their met3 bottom plate on the first-stage output.
     - minor
     - Cc, Cc2 and the well bypass have their bottom plates on the low-impedance side (the Rz
       and Rz2 side, the tail), and the ladder's MIMs on the REF side of each unit.
     - Extracted rows phase_margin and phase_margin_test_buffer.

Findings of the review of the drawn core and the chopped-mode plan
------------------------------------------------------------------

A review of the drawn core read its netlists, drawings, configurations and pending list and
ran CI in a clean clone (findings 25 to 27). A reading of the chopped-mode plan against the
specification, the locked rows and the built netlists gave findings 28 to 35. Rows named
below are those of signoff/lepbridgeamp.toml. The chopped rows run with the OTA and the
ladder extracted and the bias bank, decoder, test multiplexer, nuller and chopper driver on
their schematics, and the sequencer as the kit's standard-cell transistors.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The stretch row input_noise misses at 49.9 nV/rtHz (ss_hot, extracted) against 30,
       nearly all from the flicker noise of M3/M4, and no attempt on the mirror is recorded.
     - minor
     - Next work. Three attempts on the mirror, each judged with noise, loop at ff_cold and
       ff_hot, and gain8.
     - Stretch row input_noise, listed in signoff/pending with its best figure.
   * - 26
     - The bias bank, the gain decoder and the test multiplexer are schematic, so the
       whole-circuit rows run on a mixed netlist and the routes between blocks carry
       estimated loads.
     - serious
     - Next work. Each block drawn with its own configuration of kind analog and its layout
       key in the models configuration.
     - Not covered yet. The README and doc/datasheet.md say which blocks are extracted.
   * - 27
     - .ci/run installed with pip into whatever python3 came first, which a distribution's
       Python refuses.
     - serious
     - make packages creates a venv under build/ and installs numpy, scipy, pytest, klayout
       and matplotlib there. The Makefile puts its bin folder first on PATH, and .ci/run
       installs python3-venv with apt where the venv module is missing.
     - .ci/run in a clean clone, with only the system paths on PATH and with the usual PATH.
   * - 28
     - Errors behind the demodulator were not budgeted. A separate integrator's offset and
       the stage's distance from its balanced output level reach the input divided only by
       the stage's gain, about 0.7 mV.
     - serious
     - The nuller is fully differential into a differential folded-cascode integrator with its
       own common-mode loop, so nothing with an offset of its own follows the demodulator.
       NULLN is the integrator's other sampled output, so it replicates the balanced level.
     - Row offset_chopped (bench chop, 30 samples at every corner) and rows
       null_loop_gain and null_loop_phase_margin.
   * - 29
     - SAMPLE through counts 2 and 6 held the integrator's triangle a quarter period late,
       1.25 mV p-p at OUT at gain 8.
     - serious
     - SAMPLE is high through counts 1 and 5, so the hold opens at the middle of each half.
     - Row logic_bench (the self-checking bench checks the sample position), the planted
       fault sample_counts_two_and_six, and rows chop_ripple and chop_ripple_clock.
   * - 30
     - CHOP = 0 needed a running clock, and nothing reset the flops at power-up.
     - serious
     - CHOP low or PD high clears every flop and EN at once without a clock. Only the entry
       is synchronised, by two flops. EN low clamps NULLP to NULLN and resets the integrator.
       The chopper driver also turns the sequencer's clear into a CLEAR line for the nuller.
     - Rows logic_reset and logic_bench (CHOP falling with CLK stopped), and rows chop_clear
       and chop_release of the top bench, where CHOP falls with CLK stopped.
   * - 31
     - IDDQ with the standard cells and a short-channel driver would exceed 1 uA at ff_hot.
     - serious
     - A PD-switched header at L = 0.5 um supplies the sequencer and the chopper driver, the
       driver's devices are at L = 0.25 um or longer, and clamps hold every chopper switch
       off and EN low while PD is high.
     - Row iddq of the top bench at every corner, whose top cell carries the sequencer as
       transistors, the chopper driver and the nuller.
   * - 32
     - The CPU budget of the chopped mismatch runs was off by more than ten.
     - serious
     - Bench chop runs the OTA, ladder, nuller and chopper driver with the phases from bench
       sources through 1 kOhm with 2 ns edges. The integrator starts at the nulled level, one
       secant step from the two held phases' operating points. The record is 16 us at
       reltol 1e-4 with KLU, of which the last 8 periods are averaged. The whole circuit
       runs once a corner in the top bench, and make floor runs bench chop at a tenth of
       its reltol.
     - Row offset_chopped; runs/chop-floor.md. A run takes about 30 s of CPU alone, but CI as a
       whole still misses its 25 minutes and 180 CPU-minutes (doc/failures.md, CI at its
       CPU limit).
   * - 33
     - The chopped offset read carries the TEST gate's drop into the tester's 1 MOhm.
     - minor
     - The tester procedure reads TEST with a high-impedance voltmeter, after the nulling
       loop has settled in TM 01, as doc/datasheet.md gives.
     - Stretch row offset_read_chopped of the top bench, printed at every corner.
   * - 34
     - The chopped rows were planned at one clock and one input level.
     - minor
     - The top bench runs CLK at 4 and 10 MHz and INP at 0.2 and 0.7 V with CHOP = 1. The
       nuller's pair copies the main pair's forward-biased well.
     - Rows chop_ripple_clock and chop_input_range at every corner.
   * - 35
     - The nuller's input would load INN, which already sets the feedback factor at high
       frequency.
     - serious
     - The nuller's pair and switches are small. The loop bench runs a second pass with the
       nuller enabled and held in one phase, and phase_margin_gains takes the worse pass.
       The top bench takes the 200 mV gain-4 step with CHOP = 1 and CLK running.
     - Rows nuller_input_inp and nuller_input_inn (at most 50 fF each),
       phase_margin_gains with CHOP = 1, and the printed stretch row step_settling_chopped.

The built chopped mode departs from the plan in these points, each for the reason given.

- The nuller has no VCP port. Its folded cascodes take their bias from its own reference
  units, which stay up with EN low.
- NULLN is not a separate replica. The integrator is fully differential, so NULLP and NULLN
  are its two sampled outputs, and their common-mode level is VCM, one aux-pair VSG and 0.19 V
  below VDD.
- The chopper driver has no PD_B port and adds CLEAR, which holds the sequencer cleared until
  the header has brought its cells' supply back after power-down (doc/failures.md, section
  Chopped mode).
- The hold switch conducts for 20 to 30 ns from the fall of SAMPLE, at the middle of each
  half, instead of through counts 1 and 5, so that NULLP does not follow a quarter of the
  integrator's triangle.
- The nulling loop crosses over at 26 to 55 kHz instead of 10 to 30 kHz, so that a change of
  gain, input or TM while chopping settles in tens of microseconds (doc/failures.md). Rows
  null_loop_crossover_low and null_loop_crossover_high bound it at 10 and 100 kHz.
- Bench chop runs at reltol 1e-4 instead of 1e-5, to keep CI's time down, and make floor
  records the change at 1e-5.

Findings of the review of the chopped mode and of the plan for its drawing and model
-----------------------------------------------------------------------------------

A review of the built chopped mode read its netlists, benches, configurations, pending list and
failure notes, ran CI in a clean clone and ran whole-circuit benches beyond the specification
(findings 43 to 48). A reading of the plan for the chopped mode's drawing and model gave
findings 36 to 42. Findings 38 to 42 concern the drawing of the nuller and the chopper driver and
the chopped mode's model, which are the work after the rest of the chip is drawn; they are not
covered yet, and the nuller and the chopper driver stand in signoff/pending under
undrawn_blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - Bench chop started the integrator at the static null of the held phases and averaged
       8 to 16 us, while the nulling loop relaxes with a time constant of 4.3 us (tt) to
       5.8 us (ss_hot), so the window read 0.92 to 0.85 of the settled offset.
     - serious
     - Bench chop shoots to the periodic steady state on the integrator's differential state in
       one run: two shots of two periods give the drift of the state at two states, and the
       record of eight periods starts from the zero of the line through them. The common
       modes of the integrator and the hold, which no preset sets, are moved to their chopped
       level at 1 us. Where the record still drifts, a second line step gives a new record.
       The post script fails a record whose drift is more than 1 uV of input offset would
       make. The worst mean and 3 sigma went from +38.4 and -32.3 uV to +44.2 (ss_hot) and
       -32.2 uV (ss_cold) in the clean-clone CI run of commit bcda03b.
     - Row offset_chopped (30 samples at every corner); runs/chop-floor.md, where make floor
       compares the shot figure with a tenth of the reltol and with a record of 46 us from the
       static preset, on ten samples at tt and at ss_hot.
   * - 37
     - CI took 182.1 CPU-minutes (clean clone of commit d1b4291) before any of the next work,
       and the drawn blocks will enter every chopped run.
     - serious
     - The analog configurations run beside the models configuration. The cost of extracted
       nodes was measured on the top bench at ff_cold, and CI's budget is written line by line
       in doc/failures.md.
     - doc/failures.md (section CI's cost, line by line), from the clean-clone CI run of
       commit bcda03b. The budget is missed on the machine of the latest runs.
   * - 38 to 42
     - The chopped mode's model, the ripple's window term, the residual-offset terms and the
       cascode case on the extracted nuller.
     - serious and minor
     - Planned in the chopped mode's drawing and model.
     - Not covered yet.
   * - 43
     - The noise bench's operating point converged only through ngspice's transient fallback
       (ss_hot), which left a floating node of the OTA's buffer-mode switches unsettled.
     - serious
     - The bench keeps the sparse solver, which .noise needs, with a gmin of 1e-11 S, so gmin
       stepping converges at every corner. It prints the nets that set its operating point,
       and the top bench reads the same nets at the same state.
     - Bench noise at every corner, whose post script fails a run whose log shows the
       transient fallback, as the model bench does for its own decks; runs/noise-point.md,
       made by make noise-point from the sign-off run.
   * - 44
     - In a trial timeline of the top bench at ff_cold the sequencer miscounted from the first
       CLK edge after TM 01 entry, with no cause established.
     - serious
     - The trial timeline was rebuilt and rerun with VDDL, the clears, MON and the flops' inner
       nodes saved: at reltol 1e-4 it miscounted as before, a flop switching on a falling
       edge with its supply and clear clean, and at 1e-5 it counted right. It is step control,
       so the circuit is unchanged; the CLK receiver of finding 47 now gives the cells fast
       edges.
     - doc/failures.md (Sequencer miscount at TM 01 entry in a shorter timeline); row
       sequencer_transistors at every corner.
   * - 45
     - The datasheet asked the host to hold CHOP low at power-up, which a board that straps the
       pin to VDD would not do.
     - minor
     - make power-up runs the whole circuit powering up with CHOP tied to VDD and CLK running,
       at every corner, checks the count against the best-fitting start and reads the chopped
       offset after it. Until it has, the datasheet keeps the rule.
     - Partly covered: the power-up held at tt, ss_cold and ff_cold, the corners that
       finished, and ss_hot and ff_hot were stopped unfinished after about 2 h 52 min of CPU, so
       runs/power-up.md is not made and the rule stays (doc/failures.md, Power-up with CHOP high
       not finished).
   * - 46
     - The models configuration's no_liberty reason said there was no logic, and make printed
       its table without the rows' names.
     - minor
     - The reason names the sequencer and how it is judged, and make's table names each row
       from the configurations.
     - Reading; tests/test_table.py.
   * - 47
     - A slow CLK edge reached the standard cells unbuffered: with 10 ns edges the count went
       wrong at the benches' reltol, and the cells' Liberty allows 1.5 ns of input transition.
     - serious
     - A receiver with hysteresis and a buffer in the chopper driver gives the cells CLK_SEQ.
       The datasheet limits CLK to 4 to 10 MHz, edges up to 20 ns and duty 40 to 60%, and
       bench clock runs the whole circuit at those limits at every corner, with a chgtol
       below the cells' charges (doc/failures.md, Sequencer cleared by slow CLK edges in
       ngspice).
     - Rows sequencer_slow_clock and clock_receiver_transition at every corner;
       runs/clock-floor.md, bench clock at every corner at a tenth of the reltol, where the
       count holds at all five. The receiver's edges are met. The count is missed at four
       corners at the bench's reltol, where ngspice flips flops whose pins hold still, and
       stands in signoff/pending, since the tighter bench would take CI past its stop.
   * - 48
     - make stopped at the top bench in a fresh clone, since the typical benches did not
       depend on the layouts they simulate.
     - serious
     - Every target that simulates depends on the layouts and the sequencer's netlist.
     - Partly covered. make check passed in the clean-clone CI runs of commits bcda03b and
       39a98be, with an empty HOME. make in a fresh clone of commit 444a7df built every layout
       and ran the top bench and twelve more, and stopped when bench clock missed the pending row
       sequencer_slow_clock. make now runs every bench, prints the table and fails naming
       bench clock, which has not yet been run in a fresh clone (doc/failures.md, make stopped
       at the first bench with a missed row).
   * - 49
     - The datasheet gave slew without its 10 to 40% window, the stopped-CLK bound from a
       wrong gm1, and no warning that an INP step upsets the nulling loop.
     - minor
     - The datasheet states each, and the README the window.
     - Reading.
