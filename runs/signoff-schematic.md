Copied from build/signoff/lepbridgeamp/spec/table.md after `signoff run signoff/lepbridgeamp.toml` on the schematic of every block (no layout), all five corners, 30 mismatch samples where a row asks for them. Verdict of that run: SIGNOFF OPEN, with row model_settling the only failure (the model is not built).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit from a supply ramp through every TM and GAIN code, worst gain error of gains 1, 2, 4 and 8 from a bridge input | at most 1 | 0.442 | % | tt | 0.442 | 0.442 | met on the schematic |
| whole circuit from a supply ramp through every TM and GAIN code, worst gain error of gains 1, 2, 4 and 8 from a bridge input | at most 1 | 0.53652 | % | ff_hot | 0.32625 | 0.53652 | met on the schematic |
| loop gain at gain 1, 2 pF plus the ladder as load | at least 55 | 67.661 | deg | ff_hot | 67.661 | 88.123 | met on the schematic |
| worst loop-gain phase margin of gains 2, 4 and 8, 2 pF plus the ladder as load | at least 45 | 52.879 | deg | ff_hot | 52.879 | 58.403 | met on the schematic |
| loop gain in buffer test mode, TEST loaded by 1 MOhm in parallel with 50 pF | at least 45 | 48.321 | deg | ff_hot | 48.321 | 69.036 | met on the schematic |
| loop gain at gain 1, 2 pF plus the ladder as load | at least 8 | 16.488 | MHz | ss_hot | 16.488 | 23.026 | met on the schematic |
| gain 1, 0.25 to 0.65 V input step | at least 8 | 10.998 | V/us | ss_hot | 10.998 | 13.163 | met on the schematic |
| gain 1, 0.65 to 0.25 V input step | at least 8 | 18.54 | V/us | ff_hot | 18.54 | 22.167 | met on the schematic |
| gain 8, untrimmed, inputs at REF plus and minus 50 mV, mean plus and minus 3 sigma of a fixed-seed mismatch run | at least -1, at most 1 | -0.9375 | % | ff_hot, 3sigma of 30 samples | -0.9375 | 0.080792 | met on the schematic |
| input-referred offset, untrimmed, gain 1 | at most 3 | 1.6923 | mV | tt, sigma of 30 samples | 1.6923 | 1.6923 | met on the schematic |
| buffer test mode, TEST against the internal output into 1 MOhm in parallel with 50 pF, from 20 us after the mode is entered | at most 0.5 | 0.03238 | mV | ss_hot | 0.0059702 | 0.03238 | met on the schematic |
| current from VDD in normal operation, from a transient | at most 200 | 132.98 | uA | tt | 132.98 | 132.98 | met on the schematic |
| 1% settling time after a 200 mV output step at gain 4, model against transistors | at most 15 |  | % |  |  |  | not measured |
| input-referred noise integrated from 10 Hz to 10 kHz at gain 8, reported by the model | no limit |  | uV rms |  |  |  | not measured (stretch) |
| input-referred supply rejection at 100 kHz, gain 8 | at least 40 | 68.433 | dB | ss_cold | 68.433 | 79.478 | met on the schematic (stretch) |
| input-referred noise density at 100 kHz, gain 8, estimated from .noise | at most 30 | 48.458 | nV/rtHz | tt | 46.269 | 48.458 | missed on the schematic (stretch) |
| gain-1 follower over INP 0.2 to 0.7 V, largest change of OUT - INP from its value at 0.45 V | at most 1 | 0.23088 | mV | ff_hot | 0.10313 | 0.23088 | met on the schematic |
| tail current at INP 0.2 and 0.7 V against 0.45 V, so slew stays above 8 V/us over the range | at least 80 | 86.456 | % | ss_cold | 86.456 | 99.197 | met on the schematic |
| gain-1 loop gain at 10 Hz, least of INP 0.2, 0.45 and 0.7 V | at least 50 | 56.064 | dB | ff_hot | 56.064 | 65.12 | met on the schematic |
| gain-1 unity-gain frequency, least of INP 0.2, 0.45 and 0.7 V | at least 8 | 15.765 | MHz | ss_hot | 15.765 | 22.668 | met on the schematic |
| highest IBIAS pin voltage over the supply ramp and every mode | at most 1.2 | 1.06 | V | ss_hot | 0.96036 | 1.06 | met on the schematic |
| TEST - REF in TM 01 with the bridge at REF + 50 mV and GAIN 11, less the offset read at gain 1 in normal mode | at least -0.5, at most 0.5 | -0.049291 | mV | ss_hot | -0.049291 | -0.0195 | met on the schematic |
| TEST - REF in TM 01, as the tester reads it | no limit | -0.00058703 | mV | tt | -0.062429 | 0.039626 | measured on the schematic (stretch) |
| current out of TEST in TM 10 with the tester holding it at 0.6 V | at least 9, at most 11 | 9.8459 | uA | ss_cold | 9.8459 | 9.9198 | met on the schematic |
| VDD current in TM 11, 15 to 20 us after entry | at least -10, at most 1000 | -0.25044 | nA | ff_cold | -0.25044 | 133.04 | met on the schematic |
| TM 11 to 00 at gain 8 until OUT stays within 1 mV of its final value | at most 10 | 2.174 | us | ss_cold | 0.87838 | 2.174 | met on the schematic |
