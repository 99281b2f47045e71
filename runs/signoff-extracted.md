Copied from build/signoff/lepbridgeamp/spec/table.md after `signoff run signoff/lepbridgeamp.toml` on the sources committed with this file, which ended in SIGNOFF PASS after 6 min 5 s on 8 cores: all five corners, 30 mismatch samples where a row asks for them, and both planted circuit faults caught. The OTA and the ladder are simulated from the netlists extracted from their drawings (build/gds/ota.gds and build/gds/ladder.gds, capacitance only), and the model bench fits its parameters to that same netlist at each corner. The bias, the decoder and the test multiplexer have no layout and are simulated from their schematics. The Status column reads "on the schematic" throughout this run, while the run's notes name only the bias, the decoder and the test multiplexer as simulated from their SPICE netlists, and the decks hold the Magic-extracted OTA and ladder. runs/signoff-extracted.csv is the same run's spec/values.csv, written by signoff. runs/signoff-schematic.md holds the rows with every block from its schematic, before the model bench existed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit from a supply ramp through every TM and GAIN code, worst gain error of gains 1, 2, 4 and 8 from a bridge input | at most 1 | 0.34193 | % | tt | 0.34193 | 0.34193 | met on the schematic |
| whole circuit from a supply ramp through every TM and GAIN code, worst gain error of gains 1, 2, 4 and 8 from a bridge input | at most 1 | 0.40476 | % | ff_hot | 0.23617 | 0.40476 | met on the schematic |
| loop gain at gain 1, 2 pF plus the ladder as load | at least 55 | 65.339 | deg | ff_hot | 65.339 | 84.666 | met on the schematic |
| worst loop-gain phase margin of gains 2, 4 and 8, 2 pF plus the ladder as load | at least 45 | 54.711 | deg | ff_hot | 54.711 | 63.947 | met on the schematic |
| loop gain in buffer test mode, TEST loaded by 1 MOhm in parallel with 50 pF | at least 45 | 56.667 | deg | ff_hot | 56.667 | 78.412 | met on the schematic |
| loop gain at gain 1, 2 pF plus the ladder as load | at least 8 | 16.126 | MHz | ss_hot | 16.126 | 22.704 | met on the schematic |
| gain 1, 0.25 to 0.65 V input step | at least 8 | 10.046 | V/us | ss_hot | 10.046 | 12.017 | met on the schematic |
| gain 1, 0.65 to 0.25 V input step | at least 8 | 21.151 | V/us | ff_hot | 21.151 | 26.566 | met on the schematic |
| gain 8, untrimmed, inputs at REF plus and minus 50 mV, mean plus and minus 3 sigma of a fixed-seed mismatch run | at least -1, at most 1 | -0.65182 | % | ff_hot, 3sigma of 30 samples | -0.65182 | 0.069206 | met on the schematic |
| input-referred offset, untrimmed, gain 1 | at most 3 | 1.3239 | mV | tt, sigma of 30 samples | 1.3239 | 1.3239 | met on the schematic |
| buffer test mode, TEST against the internal output into 1 MOhm in parallel with 50 pF, from 20 us after the mode is entered | at most 0.5 | 0.032434 | mV | ss_hot | 0.0059661 | 0.032434 | met on the schematic |
| current from VDD in normal operation, from a transient | at most 200 | 136.93 | uA | tt | 136.93 | 136.93 | met on the schematic |
| 1% settling time after a 200 mV output step at gain 4, model against transistors | at most 15 | 3.834 | % | tt | 1.0604 | 3.834 | met on the schematic |
| input-referred noise integrated from 10 Hz to 10 kHz at gain 8, reported by the model | no limit | 23.051 | uV rms | tt | 21.398 | 23.051 | measured on the schematic (stretch) |
| input-referred supply rejection at 100 kHz, gain 8 | at least 40 | 66.109 | dB | ss_cold | 66.109 | 73.584 | met on the schematic (stretch) |
| input-referred noise density at 100 kHz, gain 8, estimated from .noise | at most 30 | 49.913 | nV/rtHz | ss_hot | 46.481 | 49.913 | missed on the schematic (stretch) |
| gain-1 follower over INP 0.2 to 0.7 V, largest change of OUT - INP from its value at 0.45 V | at most 1 | 0.19342 | mV | ff_hot | 0.096965 | 0.19342 | met on the schematic |
| tail current at INP 0.2 and 0.7 V against 0.45 V, so slew stays above 8 V/us over the range | at least 80 | 87.411 | % | ss_cold | 87.411 | 98.798 | met on the schematic |
| gain-1 loop gain at 10 Hz, least of INP 0.2, 0.45 and 0.7 V | at least 50 | 56.062 | dB | ff_hot | 56.062 | 65.132 | met on the schematic |
| gain-1 unity-gain frequency, least of INP 0.2, 0.45 and 0.7 V | at least 8 | 15.34 | MHz | ss_hot | 15.34 | 22.378 | met on the schematic |
| collector current of the pair well's vertical PNP at INP 0.7 V and gain 1, against 2% of the 30 uA tail | at most 600 | 0.25523 | nA | ff_hot | 0.0012057 | 0.25523 | met on the schematic |
| highest IBIAS pin voltage over the supply ramp and every mode | at most 1.2 | 1.0601 | V | ss_hot | 0.96036 | 1.0601 | met on the schematic |
| TEST - REF in TM 01 with the bridge at REF + 50 mV and GAIN 11, less the offset read at gain 1 in normal mode | at least -0.5, at most 0.5 | -0.050042 | mV | ss_hot | -0.050042 | -0.020116 | met on the schematic |
| TEST - REF in TM 01, as the tester reads it | no limit | -0.00088723 | mV | tt | -0.066903 | 0.043416 | measured on the schematic (stretch) |
| current out of TEST in TM 10 with the tester holding it at 0.6 V | at least 9, at most 11 | 10.362 | uA | ff_cold | 10.092 | 10.362 | met on the schematic |
| VDD current in TM 11, 15 to 20 us after entry | at least -10, at most 1000 | -0.086172 | nA | ss_cold | -0.086172 | 127.84 | met on the schematic |
| TM 11 to 00 at gain 8 until OUT stays within 1 mV of its final value | at most 10 | 2.2885 | us | ss_cold | 1.0508 | 2.2885 | met on the schematic |
