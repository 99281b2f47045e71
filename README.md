# lepbridgeamp

lepbridgeamp is a programmable-gain front end for resistive bridge sensors on SKY130. It amplifies a bridge excited at 1.2 V by 1, 2, 4 or 8, referred to pin REF (0.6 V), so that OUT = REF + G (INP - REF). A test multiplexer lets a production tester read the offset, the tail bias and IDDQ on pin TEST. The signal path uses only nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, in hand-written SPICE, and the OTA is sized by the gm/ID method.

## Block diagram

```
 IBIAS ──► bias ── VBP, VCP ─────────────► ota ── IMON ─────────┐
            ▲ PD                       INP_INT ▲   ▲ INN         │
 INP ──────►┐                                  │   │             │
 REF ──────►┤ testmux ── INP_INT ──────────────┘   │             │
 TM[1:0] ──►┘   │ PD, BUF ──► bias, ota, ladder    │             │
                │                                  │             │
 GAIN[1:0] ─────┼──────────► ladder ── FB ─────────┘             │
                │             ▲ OUT, REF                          │
 TEST ◄─────────┴── OUT (BUF) or IMON (MON) ◄─────────────────────┘
```

| block | file | contents |
|---|---|---|
| bias | spice/bias.spice | IBIAS into a self-cascode NMOS diode with both gates on the pin, NMOS mirrors into the PMOS bias unit (VBP) and a cascode replica (VCP); power-down grounds the mirror gates and pulls VBP and VCP to VDD |
| ota | spice/ota.spice | two-stage Miller OTA: 480/0.3 um PMOS pair a side on a forward-biased well, NMOS mirror, M6 common source, M7 with cascode M7C, Cc with Rz; M7B, M6B and Cc2 switched in for buffer mode; M5R replica for the monitor |
| ladder | spice/ladder.spice | eight 10 kOhm res_high_po units from REF to OUT, four tap gates into FB, the GAIN decoder that BUF forces to gain 1 |
| testmux | spice/testmux.spice | TM decoder, INP or REF to INP_INT, OUT or IMON to TEST |

spice/lepbridgeamp.spice wires the four blocks as the top cell.

## Results

Figures from the run recorded in runs/signoff-schematic.md (`signoff run signoff/lepbridgeamp.toml`). Every figure is from the **schematic**: no block is drawn yet, so nothing here is from an extracted layout, and the specification's rows are not yet met on extracted transistors. The worst corner is the one nearest its limit.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| function_typical, whole-circuit gain error | at most 1.0% | 0.44% | | met |
| function, whole-circuit gain error | at most 1.0% | 0.44% | 0.54% (ff_hot) | met |
| phase_margin, gain 1 | at least 55 deg | 79.7 deg | 67.7 deg (ff_hot) | met |
| phase_margin_gains, gains 2, 4, 8 | at least 45 deg | 57.3 deg | 52.9 deg (ff_hot) | met |
| phase_margin_test_buffer | at least 45 deg | 57.4 deg | 48.3 deg (ff_hot) | met |
| unity_gain_bandwidth | at least 8 MHz | 18.7 MHz | 16.5 MHz (ss_hot) | met |
| slew_rise | at least 8 V/us | 12.1 V/us | 11.0 V/us (ss_hot) | met |
| slew_fall | at least 8 V/us | 20.0 V/us | 18.5 V/us (ff_hot) | met |
| gain_error_gain8, mean and 3 sigma of 30 samples | -1.0 to 1.0% | -0.84% | -0.94% (ff_hot) | met |
| offset_sigma, 30 samples | at most 3 mV | 1.69 mV | | met |
| test_buffer_error | at most 0.5 mV | 0.014 mV | 0.032 mV (ss_hot) | met |
| supply_current | at most 200 uA | 133 uA | | met |
| model_settling | at most 15% | | | not built |
| supply_rejection (stretch) | at least 40 dB | 77.9 dB | 68.4 dB (ss_cold) | met |
| input_noise (stretch) | at most 30 nV/rtHz | 48.5 nV/rtHz | 48.5 nV/rtHz (tt) | missed |
| model_noise_10hz_10khz (stretch) | printed | | | not built |
| input_range_tracking | at most 1 mV | 0.12 mV | 0.23 mV (ff_hot) | met |
| input_range_tail | at least 80% | 98.8% | 86.5% (ss_cold) | met |
| input_range_loop_gain | at least 50 dB | 62.2 dB | 56.1 dB (ff_hot) | met |
| input_range_bandwidth | at least 8 MHz | 18.5 MHz | 15.8 MHz (ss_hot) | met |
| bias_pin | at most 1.2 V | 1.00 V | 1.06 V (ss_hot) | met |
| offset_read, less the gain-1 offset | -0.5 to 0.5 mV | -0.029 mV | -0.049 mV (ss_hot) | met |
| monitor_current | 9 to 11 uA | 9.86 uA | 9.85 uA (ss_cold) | met |
| iddq | -10 nA to 1 uA | 2.9 nA | 133 nA (ff_hot) | met |
| wake | at most 10 us | 1.7 us | 2.2 us (ss_cold) | met |

The gain-8 error keeps only 0.06% of margin at ff_hot, where finite loop gain and ladder mismatch add up. The noise bench's device contributions at tt (ngspice .noise at 100 kHz, schematic) put about 46 of the 48 nV/rtHz in the flicker noise of the mirror M3/M4, whose units are small and in weak inversion for headroom, so the stretch row prints unmet.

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

| TM1 TM0 | mode | TEST |
|---|---|---|
| 00 | normal | high impedance |
| 01 | buffer with its input on REF, gain 1 forced (offset read) | OUT |
| 10 | tail-bias monitor | one tail unit, about 10 uA at 0.6 V |
| 11 | power-down | high impedance, leakage only from VDD |

## Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- ngspice (45), with the sky130A kit under `PDK_ROOT` (the models of libs.tech/combined).
- Python 3.11 with numpy, scipy and pytest. `make check` installs scipy and pytest with pip where they are missing.

## Use

| command | what it does |
|---|---|
| `make` | builds the gm/ID tables (build/gmid), writes doc/sizing.md and runs every bench at tt, then prints their rows as one table |
| `make check` | runs pytest, then `signoff run` on every configuration in signoff/ |
| `make gmid`, `make sizing` | the tables alone, or the sizing report |
| `signoff sim signoff/lepbridgeamp.toml BENCH --corner CORNER` | one bench at one corner, while designing |

CI runs `bash .ci/run`, which installs the Python packages and calls `make check`. In two runs in a clean clone on 8 cores `make check` took 75 s and 66 s.

## Repository

| path | contents |
|---|---|
| spice/ | one block a file, and the top cell |
| benches/ | plain ngspice decks, one a bench, and the fixture they share (benches/include) |
| lepbridgeamp/ | gm/ID sweep (gmid.py), sizing (sizing.py), raw-file reader (rawfile.py), measurements (measure.py) and the post scripts of the benches (benchpost.py) |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases, their inputs (tests/cases) and the planted fault (tests/faults) |
| doc/ | sizing report (generated), design review, design failures |
| runs/ | recorded runs |

## Open items

signoff/pending lists what is not met or not built: the settling model and its bench, the layouts of the OTA and the ladder, the planted layout and model faults, the datasheet and the run at the crossings of the ranges.
