Copied from spec/table.md of the run folder after `signoff sim signoff/lepbridgeamp.toml top loop loop_test slew gain8 offset testbuf supply psrr noise icmr well_pnp --schematic`: every block's schematic, all five corners, 30 mismatch samples where a row asks for them. No layout is simulated here. runs/signoff-schematic.csv is the same run's spec/values.csv, written by signoff. doc/datasheet.md holds the same rows with the OTA and the ladder extracted, from the sign-off run of `make check`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit from a supply ramp through every TM and GAIN code, worst gain error of gains 1, 2, 4 and 8 from a bridge input | at most 1 | 0.31015 | % | tt | 0.31015 | 0.31015 | met on the schematic |
| whole circuit from a supply ramp through every TM and GAIN code, worst gain error of gains 1, 2, 4 and 8 from a bridge input | at most 1 | 0.36192 | % | ff_hot | 0.22358 | 0.36192 | met on the schematic |
| loop gain at gain 1, 2 pF plus the ladder as load | at least 55 | 66.754 | deg | ff_hot | 66.754 | 87.169 | met on the schematic |
| worst loop-gain phase margin of gains 2, 4 and 8, 2 pF plus the ladder as load | at least 45 | 57.089 | deg | ff_hot | 57.089 | 66.162 | met on the schematic |
| loop gain in buffer test mode, TEST loaded by 1 MOhm in parallel with 50 pF | at least 45 | 55.8 | deg | ff_hot | 55.8 | 78.355 | met on the schematic |
| loop gain at gain 1, 2 pF plus the ladder as load | at least 8 | 16.512 | MHz | ss_hot | 16.512 | 23.063 | met on the schematic |
| gain 1, 0.25 to 0.65 V input step | at least 8 | 10.772 | V/us | ss_hot | 10.772 | 12.953 | met on the schematic |
| gain 1, 0.65 to 0.25 V input step | at least 8 | 18.142 | V/us | ff_hot | 18.142 | 21.515 | met on the schematic |
| gain 8, untrimmed, inputs at REF plus and minus 50 mV, mean plus and minus 3 sigma of a fixed-seed mismatch run | at least -1, at most 1 | -0.67909 | % | ff_hot, 3sigma of 30 samples | -0.67909 | 0.16886 | met on the schematic |
| input-referred offset, untrimmed, gain 1 | at most 3 | 1.3701 | mV | tt, sigma of 30 samples | 1.3701 | 1.3701 | met on the schematic |
| buffer test mode, TEST against the internal output into 1 MOhm in parallel with 50 pF, from 20 us after the mode is entered | at most 0.5 | 0.032387 | mV | ss_hot | 0.0059772 | 0.032387 | met on the schematic |
| current from VDD in normal operation, from a transient | at most 200 | 132.98 | uA | tt | 132.98 | 132.98 | met on the schematic |
| input-referred supply rejection at 100 kHz, gain 8 | at least 40 | 66.709 | dB | ss_cold | 66.709 | 74.662 | met on the schematic (stretch) |
| input-referred noise density at 100 kHz, gain 8, estimated from .noise | at most 30 | 50.282 | nV/rtHz | ss_hot | 47.286 | 50.282 | missed on the schematic (stretch) |
| gain-1 follower over INP 0.2 to 0.7 V, largest change of OUT - INP from its value at 0.45 V | at most 1 | 0.1556 | mV | ff_hot | 0.081823 | 0.1556 | met on the schematic |
| tail current at INP 0.2 and 0.7 V against 0.45 V, so slew stays above 8 V/us over the range | at least 80 | 87.059 | % | ss_cold | 87.059 | 98.8 | met on the schematic |
| gain-1 loop gain at 10 Hz, least of INP 0.2, 0.45 and 0.7 V | at least 50 | 57.702 | dB | ff_hot | 57.702 | 66.621 | met on the schematic |
| gain-1 unity-gain frequency, least of INP 0.2, 0.45 and 0.7 V | at least 8 | 15.74 | MHz | ss_hot | 15.74 | 22.735 | met on the schematic |
| collector current of the pair well's vertical PNP at INP 0.7 V and gain 1, against 2% of the 30 uA tail | at most 600 | 0.28719 | nA | ff_hot | 0.0012087 | 0.28719 | met on the schematic |
| highest IBIAS pin voltage over the supply ramp and every mode | at most 1.2 | 1.06 | V | ss_hot | 0.96036 | 1.06 | met on the schematic |
| TEST - REF in TM 01 with the bridge at REF + 50 mV and GAIN 11, less the offset read at gain 1 in normal mode | at least -0.5, at most 0.5 | -0.0492 | mV | ss_hot | -0.0492 | -0.01947 | met on the schematic |
| TEST - REF in TM 01, as the tester reads it | no limit | -0.00071726 | mV | tt | -0.062466 | 0.039275 | measured on the schematic (stretch) |
| current out of TEST in TM 10 with the tester holding it at 0.6 V | at least 9, at most 11 | 9.7994 | uA | ss_cold | 9.7994 | 9.9198 | met on the schematic |
| VDD current in TM 11, 15 to 20 us after entry | at least -10, at most 1000 | -2.1505 | nA | ss_cold | -2.1505 | 133.17 | met on the schematic |
| TM 11 to 00 at gain 8 until OUT stays within 1 mV of its final value | at most 10 | 2.4896 | us | ss_cold | 1.0218 | 2.4896 | met on the schematic |
