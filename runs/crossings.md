Written by lepbridgeamp/crossings.py (`make crossings`), which runs `signoff sim` on each bench below at each crossing, with the 30 mismatch samples of the rows that have them. The netlists are those that signoff/lepbridgeamp.toml names at the time of the run (the table's status says schematic or extracted).

Benches: loop, loop_test, slew, gain8, offset, testbuf, icmr, well_pnp, top.

## ss_cold_nominal_rc

Process ss, 1.62 V, -40 C, nominal resistors and capacitors.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit from a supply ramp through every TM and GAIN code, worst gain error of gains 1, 2, 4 and 8 from a bridge input | at most 1 | 0.23836 | % | ss_cold_nominal_rc | 0.23836 | 0.23836 | met on the schematic |
| whole circuit from a supply ramp through every TM and GAIN code, worst gain error of gains 1, 2, 4 and 8 from a bridge input | at most 1 | 0.23836 | % | ss_cold_nominal_rc | 0.23836 | 0.23836 | met on the schematic |
| loop gain at gain 1, 2 pF plus the ladder as load | at least 55 | 79.439 | deg | ss_cold_nominal_rc | 79.439 | 79.439 | met on the schematic |
| worst loop-gain phase margin of gains 2, 4 and 8, 2 pF plus the ladder as load | at least 45 | 62.237 | deg | ss_cold_nominal_rc | 62.237 | 62.237 | met on the schematic |
| loop gain in buffer test mode, TEST loaded by 1 MOhm in parallel with 50 pF | at least 45 | 73.46 | deg | ss_cold_nominal_rc | 73.46 | 73.46 | met on the schematic |
| loop gain at gain 1, 2 pF plus the ladder as load | at least 8 | 20.946 | MHz | ss_cold_nominal_rc | 20.946 | 20.946 | met on the schematic |
| gain 1, 0.25 to 0.65 V input step | at least 8 | 11.972 | V/us | ss_cold_nominal_rc | 11.972 | 11.972 | met on the schematic |
| gain 1, 0.65 to 0.25 V input step | at least 8 | 20.752 | V/us | ss_cold_nominal_rc | 20.752 | 20.752 | met on the schematic |
| gain 8, untrimmed, inputs at REF plus and minus 50 mV, mean plus and minus 3 sigma of a fixed-seed mismatch run | at least -1, at most 1 | -0.5702 | % | ss_cold_nominal_rc, 3sigma of 30 samples | -0.5702 | 0.15434 | met on the schematic |
| input-referred offset, untrimmed, gain 1 | at most 3 | 1.3879 | mV | ss_cold_nominal_rc, sigma of 30 samples | 1.3879 | 1.3879 | met on the schematic |
| buffer test mode, TEST against the internal output into 1 MOhm in parallel with 50 pF, from 20 us after the mode is entered | at most 0.5 | 0.030801 | mV | ss_cold_nominal_rc | 0.030801 | 0.030801 | met on the schematic |
| gain-1 follower over INP 0.2 to 0.7 V, largest change of OUT - INP from its value at 0.45 V | at most 1 | 0.11638 | mV | ss_cold_nominal_rc | 0.11638 | 0.11638 | met on the schematic |
| tail current at INP 0.2 and 0.7 V against 0.45 V, so slew stays above 8 V/us over the range | at least 80 | 87.144 | % | ss_cold_nominal_rc | 87.144 | 87.144 | met on the schematic |
| gain-1 loop gain at 10 Hz, least of INP 0.2, 0.45 and 0.7 V | at least 50 | 66.376 | dB | ss_cold_nominal_rc | 66.376 | 66.376 | met on the schematic |
| gain-1 unity-gain frequency, least of INP 0.2, 0.45 and 0.7 V | at least 8 | 17.687 | MHz | ss_cold_nominal_rc | 17.687 | 17.687 | met on the schematic |
| collector current of the pair well's vertical PNP at INP 0.7 V and gain 1, against 2% of the 30 uA tail | at most 600 | 0.0012759 | nA | ss_cold_nominal_rc | 0.0012759 | 0.0012759 | met on the schematic |
| highest IBIAS pin voltage over the supply ramp and every mode | at most 1.2 | 1.0041 | V | ss_cold_nominal_rc | 1.0041 | 1.0041 | met on the schematic |
| TEST - REF in TM 01 with the bridge at REF + 50 mV and GAIN 11, less the offset read at gain 1 in normal mode | at least -0.5, at most 0.5 | -0.050262 | mV | ss_cold_nominal_rc | -0.050262 | -0.050262 | met on the schematic |
| TEST - REF in TM 01, as the tester reads it | no limit | 0.041332 | mV | ss_cold_nominal_rc | 0.041332 | 0.041332 | measured on the schematic (stretch) |
| current out of TEST in TM 10 with the tester holding it at 0.6 V | at least 9, at most 11 | 9.8038 | uA | ss_cold_nominal_rc | 9.8038 | 9.8038 | met on the schematic |
| VDD current in TM 11, 15 to 20 us after entry | at least -10, at most 1000 | 0.64589 | nA | ss_cold_nominal_rc | 0.64589 | 0.64589 | met on the schematic |
| TM 11 to 00 at gain 8 until OUT stays within 1 mV of its final value | at most 10 | 2.2228 | us | ss_cold_nominal_rc | 2.2228 | 2.2228 | met on the schematic |

## ff_hot_low_supply

Process ff, 1.62 V, 125 C, low resistors and capacitors.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit from a supply ramp through every TM and GAIN code, worst gain error of gains 1, 2, 4 and 8 from a bridge input | at most 1 | 0.36368 | % | ff_hot_low_supply | 0.36368 | 0.36368 | met on the schematic |
| whole circuit from a supply ramp through every TM and GAIN code, worst gain error of gains 1, 2, 4 and 8 from a bridge input | at most 1 | 0.36368 | % | ff_hot_low_supply | 0.36368 | 0.36368 | met on the schematic |
| loop gain at gain 1, 2 pF plus the ladder as load | at least 55 | 66.295 | deg | ff_hot_low_supply | 66.295 | 66.295 | met on the schematic |
| worst loop-gain phase margin of gains 2, 4 and 8, 2 pF plus the ladder as load | at least 45 | 56.776 | deg | ff_hot_low_supply | 56.776 | 56.776 | met on the schematic |
| loop gain in buffer test mode, TEST loaded by 1 MOhm in parallel with 50 pF | at least 45 | 57.313 | deg | ff_hot_low_supply | 57.313 | 57.313 | met on the schematic |
| loop gain at gain 1, 2 pF plus the ladder as load | at least 8 | 18.355 | MHz | ff_hot_low_supply | 18.355 | 18.355 | met on the schematic |
| gain 1, 0.25 to 0.65 V input step | at least 8 | 11.72 | V/us | ff_hot_low_supply | 11.72 | 11.72 | met on the schematic |
| gain 1, 0.65 to 0.25 V input step | at least 8 | 18.091 | V/us | ff_hot_low_supply | 18.091 | 18.091 | met on the schematic |
| gain 8, untrimmed, inputs at REF plus and minus 50 mV, mean plus and minus 3 sigma of a fixed-seed mismatch run | at least -1, at most 1 | -0.68078 | % | ff_hot_low_supply, 3sigma of 30 samples | -0.68078 | 0.019754 | met on the schematic |
| input-referred offset, untrimmed, gain 1 | at most 3 | 1.231 | mV | ff_hot_low_supply, sigma of 30 samples | 1.231 | 1.231 | met on the schematic |
| buffer test mode, TEST against the internal output into 1 MOhm in parallel with 50 pF, from 20 us after the mode is entered | at most 0.5 | 0.024665 | mV | ff_hot_low_supply | 0.024665 | 0.024665 | met on the schematic |
| gain-1 follower over INP 0.2 to 0.7 V, largest change of OUT - INP from its value at 0.45 V | at most 1 | 0.16233 | mV | ff_hot_low_supply | 0.16233 | 0.16233 | met on the schematic |
| tail current at INP 0.2 and 0.7 V against 0.45 V, so slew stays above 8 V/us over the range | at least 80 | 98.306 | % | ff_hot_low_supply | 98.306 | 98.306 | met on the schematic |
| gain-1 loop gain at 10 Hz, least of INP 0.2, 0.45 and 0.7 V | at least 50 | 57.662 | dB | ff_hot_low_supply | 57.662 | 57.662 | met on the schematic |
| gain-1 unity-gain frequency, least of INP 0.2, 0.45 and 0.7 V | at least 8 | 17.563 | MHz | ff_hot_low_supply | 17.563 | 17.563 | met on the schematic |
| collector current of the pair well's vertical PNP at INP 0.7 V and gain 1, against 2% of the 30 uA tail | at most 600 | 0.2867 | nA | ff_hot_low_supply | 0.2867 | 0.2867 | met on the schematic |
| highest IBIAS pin voltage over the supply ramp and every mode | at most 1.2 | 1.0112 | V | ff_hot_low_supply | 1.0112 | 1.0112 | met on the schematic |
| TEST - REF in TM 01 with the bridge at REF + 50 mV and GAIN 11, less the offset read at gain 1 in normal mode | at least -0.5, at most 0.5 | -0.054949 | mV | ff_hot_low_supply | -0.054949 | -0.054949 | met on the schematic |
| TEST - REF in TM 01, as the tester reads it | no limit | -0.054698 | mV | ff_hot_low_supply | -0.054698 | -0.054698 | measured on the schematic (stretch) |
| current out of TEST in TM 10 with the tester holding it at 0.6 V | at least 9, at most 11 | 9.8379 | uA | ff_hot_low_supply | 9.8379 | 9.8379 | met on the schematic |
| VDD current in TM 11, 15 to 20 us after entry | at least -10, at most 1000 | 100.09 | nA | ff_hot_low_supply | 100.09 | 100.09 | met on the schematic |
| TM 11 to 00 at gain 8 until OUT stays within 1 mV of its final value | at most 10 | 1.0261 | us | ff_hot_low_supply | 1.0261 | 1.0261 | met on the schematic |

## ss_cold_low_rc

Process ss, 1.62 V, -40 C, low resistors and capacitors.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit from a supply ramp through every TM and GAIN code, worst gain error of gains 1, 2, 4 and 8 from a bridge input | at most 1 | 0.26007 | % | ss_cold_low_rc | 0.26007 | 0.26007 | met on the schematic |
| whole circuit from a supply ramp through every TM and GAIN code, worst gain error of gains 1, 2, 4 and 8 from a bridge input | at most 1 | 0.26007 | % | ss_cold_low_rc | 0.26007 | 0.26007 | met on the schematic |
| loop gain at gain 1, 2 pF plus the ladder as load | at least 55 | 71.083 | deg | ss_cold_low_rc | 71.083 | 71.083 | met on the schematic |
| worst loop-gain phase margin of gains 2, 4 and 8, 2 pF plus the ladder as load | at least 45 | 58.256 | deg | ss_cold_low_rc | 58.256 | 58.256 | met on the schematic |
| loop gain in buffer test mode, TEST loaded by 1 MOhm in parallel with 50 pF | at least 45 | 68.154 | deg | ss_cold_low_rc | 68.154 | 68.154 | met on the schematic |
| loop gain at gain 1, 2 pF plus the ladder as load | at least 8 | 21.944 | MHz | ss_cold_low_rc | 21.944 | 21.944 | met on the schematic |
| gain 1, 0.25 to 0.65 V input step | at least 8 | 12.482 | V/us | ss_cold_low_rc | 12.482 | 12.482 | met on the schematic |
| gain 1, 0.65 to 0.25 V input step | at least 8 | 20.597 | V/us | ss_cold_low_rc | 20.597 | 20.597 | met on the schematic |
| gain 8, untrimmed, inputs at REF plus and minus 50 mV, mean plus and minus 3 sigma of a fixed-seed mismatch run | at least -1, at most 1 | -0.59397 | % | ss_cold_low_rc, 3sigma of 30 samples | -0.59397 | 0.13362 | met on the schematic |
| input-referred offset, untrimmed, gain 1 | at most 3 | 1.3897 | mV | ss_cold_low_rc, sigma of 30 samples | 1.3897 | 1.3897 | met on the schematic |
| buffer test mode, TEST against the internal output into 1 MOhm in parallel with 50 pF, from 20 us after the mode is entered | at most 0.5 | 0.030789 | mV | ss_cold_low_rc | 0.030789 | 0.030789 | met on the schematic |
| gain-1 follower over INP 0.2 to 0.7 V, largest change of OUT - INP from its value at 0.45 V | at most 1 | 0.1122 | mV | ss_cold_low_rc | 0.1122 | 0.1122 | met on the schematic |
| tail current at INP 0.2 and 0.7 V against 0.45 V, so slew stays above 8 V/us over the range | at least 80 | 87.231 | % | ss_cold_low_rc | 87.231 | 87.231 | met on the schematic |
| gain-1 loop gain at 10 Hz, least of INP 0.2, 0.45 and 0.7 V | at least 50 | 66.03 | dB | ss_cold_low_rc | 66.03 | 66.03 | met on the schematic |
| gain-1 unity-gain frequency, least of INP 0.2, 0.45 and 0.7 V | at least 8 | 18.83 | MHz | ss_cold_low_rc | 18.83 | 18.83 | met on the schematic |
| collector current of the pair well's vertical PNP at INP 0.7 V and gain 1, against 2% of the 30 uA tail | at most 600 | 0.0012755 | nA | ss_cold_low_rc | 0.0012755 | 0.0012755 | met on the schematic |
| highest IBIAS pin voltage over the supply ramp and every mode | at most 1.2 | 1.0041 | V | ss_cold_low_rc | 1.0041 | 1.0041 | met on the schematic |
| TEST - REF in TM 01 with the bridge at REF + 50 mV and GAIN 11, less the offset read at gain 1 in normal mode | at least -0.5, at most 0.5 | -0.053117 | mV | ss_cold_low_rc | -0.053117 | -0.053117 | met on the schematic |
| TEST - REF in TM 01, as the tester reads it | no limit | 0.042825 | mV | ss_cold_low_rc | 0.042825 | 0.042825 | measured on the schematic (stretch) |
| current out of TEST in TM 10 with the tester holding it at 0.6 V | at least 9, at most 11 | 9.8038 | uA | ss_cold_low_rc | 9.8038 | 9.8038 | met on the schematic |
| VDD current in TM 11, 15 to 20 us after entry | at least -10, at most 1000 | 0.57096 | nA | ss_cold_low_rc | 0.57096 | 0.57096 | met on the schematic |
| TM 11 to 00 at gain 8 until OUT stays within 1 mV of its final value | at most 10 | 1.948 | us | ss_cold_low_rc | 1.948 | 1.948 | met on the schematic |

## ss_hot_low_rc

Process ss, 1.62 V, 125 C, low resistors and capacitors.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit from a supply ramp through every TM and GAIN code, worst gain error of gains 1, 2, 4 and 8 from a bridge input | at most 1 | 0.31712 | % | ss_hot_low_rc | 0.31712 | 0.31712 | met on the schematic |
| whole circuit from a supply ramp through every TM and GAIN code, worst gain error of gains 1, 2, 4 and 8 from a bridge input | at most 1 | 0.31712 | % | ss_hot_low_rc | 0.31712 | 0.31712 | met on the schematic |
| loop gain at gain 1, 2 pF plus the ladder as load | at least 55 | 64.638 | deg | ss_hot_low_rc | 64.638 | 64.638 | met on the schematic |
| worst loop-gain phase margin of gains 2, 4 and 8, 2 pF plus the ladder as load | at least 45 | 56.031 | deg | ss_hot_low_rc | 56.031 | 56.031 | met on the schematic |
| loop gain in buffer test mode, TEST loaded by 1 MOhm in parallel with 50 pF | at least 45 | 58.221 | deg | ss_hot_low_rc | 58.221 | 58.221 | met on the schematic |
| loop gain at gain 1, 2 pF plus the ladder as load | at least 8 | 18.32 | MHz | ss_hot_low_rc | 18.32 | 18.32 | met on the schematic |
| gain 1, 0.25 to 0.65 V input step | at least 8 | 11.606 | V/us | ss_hot_low_rc | 11.606 | 11.606 | met on the schematic |
| gain 1, 0.65 to 0.25 V input step | at least 8 | 18.606 | V/us | ss_hot_low_rc | 18.606 | 18.606 | met on the schematic |
| gain 8, untrimmed, inputs at REF plus and minus 50 mV, mean plus and minus 3 sigma of a fixed-seed mismatch run | at least -1, at most 1 | -0.65098 | % | ss_hot_low_rc, 3sigma of 30 samples | -0.65098 | 0.049881 | met on the schematic |
| input-referred offset, untrimmed, gain 1 | at most 3 | 1.2266 | mV | ss_hot_low_rc, sigma of 30 samples | 1.2266 | 1.2266 | met on the schematic |
| buffer test mode, TEST against the internal output into 1 MOhm in parallel with 50 pF, from 20 us after the mode is entered | at most 0.5 | 0.032394 | mV | ss_hot_low_rc | 0.032394 | 0.032394 | met on the schematic |
| gain-1 follower over INP 0.2 to 0.7 V, largest change of OUT - INP from its value at 0.45 V | at most 1 | 0.14221 | mV | ss_hot_low_rc | 0.14221 | 0.14221 | met on the schematic |
| tail current at INP 0.2 and 0.7 V against 0.45 V, so slew stays above 8 V/us over the range | at least 80 | 98.38 | % | ss_hot_low_rc | 98.38 | 98.38 | met on the schematic |
| gain-1 loop gain at 10 Hz, least of INP 0.2, 0.45 and 0.7 V | at least 50 | 58.877 | dB | ss_hot_low_rc | 58.877 | 58.877 | met on the schematic |
| gain-1 unity-gain frequency, least of INP 0.2, 0.45 and 0.7 V | at least 8 | 17.601 | MHz | ss_hot_low_rc | 17.601 | 17.601 | met on the schematic |
| collector current of the pair well's vertical PNP at INP 0.7 V and gain 1, against 2% of the 30 uA tail | at most 600 | 0.31429 | nA | ss_hot_low_rc | 0.31429 | 0.31429 | met on the schematic |
| highest IBIAS pin voltage over the supply ramp and every mode | at most 1.2 | 1.0601 | V | ss_hot_low_rc | 1.0601 | 1.0601 | met on the schematic |
| TEST - REF in TM 01 with the bridge at REF + 50 mV and GAIN 11, less the offset read at gain 1 in normal mode | at least -0.5, at most 0.5 | -0.060919 | mV | ss_hot_low_rc | -0.060919 | -0.060919 | met on the schematic |
| TEST - REF in TM 01, as the tester reads it | no limit | -0.045884 | mV | ss_hot_low_rc | -0.045884 | -0.045884 | measured on the schematic (stretch) |
| current out of TEST in TM 10 with the tester holding it at 0.6 V | at least 9, at most 11 | 9.9166 | uA | ss_hot_low_rc | 9.9166 | 9.9166 | met on the schematic |
| VDD current in TM 11, 15 to 20 us after entry | at least -10, at most 1000 | 3.1066 | nA | ss_hot_low_rc | 3.1066 | 3.1066 | met on the schematic |
| TM 11 to 00 at gain 8 until OUT stays within 1 mV of its final value | at most 10 | 1.0073 | us | ss_hot_low_rc | 1.0073 | 1.0073 | met on the schematic |

## ff_cold_high_rc

Process ff, 1.98 V, -40 C, high resistors and capacitors.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit from a supply ramp through every TM and GAIN code, worst gain error of gains 1, 2, 4 and 8 from a bridge input | at most 1 | 0.30681 | % | ff_cold_high_rc | 0.30681 | 0.30681 | met on the schematic |
| whole circuit from a supply ramp through every TM and GAIN code, worst gain error of gains 1, 2, 4 and 8 from a bridge input | at most 1 | 0.30681 | % | ff_cold_high_rc | 0.30681 | 0.30681 | met on the schematic |
| loop gain at gain 1, 2 pF plus the ladder as load | at least 55 | 89.148 | deg | ff_cold_high_rc | 89.148 | 89.148 | met on the schematic |
| worst loop-gain phase margin of gains 2, 4 and 8, 2 pF plus the ladder as load | at least 45 | 66.924 | deg | ff_cold_high_rc | 66.924 | 66.924 | met on the schematic |
| loop gain in buffer test mode, TEST loaded by 1 MOhm in parallel with 50 pF | at least 45 | 71.753 | deg | ff_cold_high_rc | 71.753 | 71.753 | met on the schematic |
| loop gain at gain 1, 2 pF plus the ladder as load | at least 8 | 21.595 | MHz | ff_cold_high_rc | 21.595 | 21.595 | met on the schematic |
| gain 1, 0.25 to 0.65 V input step | at least 8 | 12.085 | V/us | ff_cold_high_rc | 12.085 | 12.085 | met on the schematic |
| gain 1, 0.65 to 0.25 V input step | at least 8 | 20.445 | V/us | ff_cold_high_rc | 20.445 | 20.445 | met on the schematic |
| gain 8, untrimmed, inputs at REF plus and minus 50 mV, mean plus and minus 3 sigma of a fixed-seed mismatch run | at least -1, at most 1 | -0.60213 | % | ff_cold_high_rc, 3sigma of 30 samples | -0.60213 | 0.11136 | met on the schematic |
| input-referred offset, untrimmed, gain 1 | at most 3 | 1.385 | mV | ff_cold_high_rc, sigma of 30 samples | 1.385 | 1.385 | met on the schematic |
| buffer test mode, TEST against the internal output into 1 MOhm in parallel with 50 pF, from 20 us after the mode is entered | at most 0.5 | 0.0059572 | mV | ff_cold_high_rc | 0.0059572 | 0.0059572 | met on the schematic |
| gain-1 follower over INP 0.2 to 0.7 V, largest change of OUT - INP from its value at 0.45 V | at most 1 | 0.075477 | mV | ff_cold_high_rc | 0.075477 | 0.075477 | met on the schematic |
| tail current at INP 0.2 and 0.7 V against 0.45 V, so slew stays above 8 V/us over the range | at least 80 | 98.647 | % | ff_cold_high_rc | 98.647 | 98.647 | met on the schematic |
| gain-1 loop gain at 10 Hz, least of INP 0.2, 0.45 and 0.7 V | at least 50 | 65.685 | dB | ff_cold_high_rc | 65.685 | 65.685 | met on the schematic |
| gain-1 unity-gain frequency, least of INP 0.2, 0.45 and 0.7 V | at least 8 | 21.213 | MHz | ff_cold_high_rc | 21.213 | 21.213 | met on the schematic |
| collector current of the pair well's vertical PNP at INP 0.7 V and gain 1, against 2% of the 30 uA tail | at most 600 | 0.0012473 | nA | ff_cold_high_rc | 0.0012473 | 0.0012473 | met on the schematic |
| highest IBIAS pin voltage over the supply ramp and every mode | at most 1.2 | 0.96035 | V | ff_cold_high_rc | 0.96035 | 0.96035 | met on the schematic |
| TEST - REF in TM 01 with the bridge at REF + 50 mV and GAIN 11, less the offset read at gain 1 in normal mode | at least -0.5, at most 0.5 | -0.016099 | mV | ff_cold_high_rc | -0.016099 | -0.016099 | met on the schematic |
| TEST - REF in TM 01, as the tester reads it | no limit | 0.01297 | mV | ff_cold_high_rc | 0.01297 | 0.01297 | measured on the schematic (stretch) |
| current out of TEST in TM 10 with the tester holding it at 0.6 V | at least 9, at most 11 | 9.877 | uA | ff_cold_high_rc | 9.877 | 9.877 | met on the schematic |
| VDD current in TM 11, 15 to 20 us after entry | at least -10, at most 1000 | 0.71722 | nA | ff_cold_high_rc | 0.71722 | 0.71722 | met on the schematic |
| TM 11 to 00 at gain 8 until OUT stays within 1 mV of its final value | at most 10 | 2.4459 | us | ff_cold_high_rc | 2.4459 | 2.4459 | met on the schematic |

## ff_hot_high_rc

Process ff, 1.98 V, 125 C, high resistors and capacitors.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit from a supply ramp through every TM and GAIN code, worst gain error of gains 1, 2, 4 and 8 from a bridge input | at most 1 | 0.31273 | % | ff_hot_high_rc | 0.31273 | 0.31273 | met on the schematic |
| whole circuit from a supply ramp through every TM and GAIN code, worst gain error of gains 1, 2, 4 and 8 from a bridge input | at most 1 | 0.31273 | % | ff_hot_high_rc | 0.31273 | 0.31273 | met on the schematic |
| loop gain at gain 1, 2 pF plus the ladder as load | at least 55 | 82.531 | deg | ff_hot_high_rc | 82.531 | 82.531 | met on the schematic |
| worst loop-gain phase margin of gains 2, 4 and 8, 2 pF plus the ladder as load | at least 45 | 64.788 | deg | ff_hot_high_rc | 64.788 | 64.788 | met on the schematic |
| loop gain in buffer test mode, TEST loaded by 1 MOhm in parallel with 50 pF | at least 45 | 66.389 | deg | ff_hot_high_rc | 66.389 | 66.389 | met on the schematic |
| loop gain at gain 1, 2 pF plus the ladder as load | at least 8 | 16.862 | MHz | ff_hot_high_rc | 16.862 | 16.862 | met on the schematic |
| gain 1, 0.25 to 0.65 V input step | at least 8 | 11.045 | V/us | ff_hot_high_rc | 11.045 | 11.045 | met on the schematic |
| gain 1, 0.65 to 0.25 V input step | at least 8 | 18.771 | V/us | ff_hot_high_rc | 18.771 | 18.771 | met on the schematic |
| gain 8, untrimmed, inputs at REF plus and minus 50 mV, mean plus and minus 3 sigma of a fixed-seed mismatch run | at least -1, at most 1 | -0.63139 | % | ff_hot_high_rc, 3sigma of 30 samples | -0.63139 | 0.065633 | met on the schematic |
| input-referred offset, untrimmed, gain 1 | at most 3 | 1.2298 | mV | ff_hot_high_rc, sigma of 30 samples | 1.2298 | 1.2298 | met on the schematic |
| buffer test mode, TEST against the internal output into 1 MOhm in parallel with 50 pF, from 20 us after the mode is entered | at most 0.5 | 0.01277 | mV | ff_hot_high_rc | 0.01277 | 0.01277 | met on the schematic |
| gain-1 follower over INP 0.2 to 0.7 V, largest change of OUT - INP from its value at 0.45 V | at most 1 | 0.14146 | mV | ff_hot_high_rc | 0.14146 | 0.14146 | met on the schematic |
| tail current at INP 0.2 and 0.7 V against 0.45 V, so slew stays above 8 V/us over the range | at least 80 | 98.968 | % | ff_hot_high_rc | 98.968 | 98.968 | met on the schematic |
| gain-1 loop gain at 10 Hz, least of INP 0.2, 0.45 and 0.7 V | at least 50 | 58.24 | dB | ff_hot_high_rc | 58.24 | 58.24 | met on the schematic |
| gain-1 unity-gain frequency, least of INP 0.2, 0.45 and 0.7 V | at least 8 | 15.902 | MHz | ff_hot_high_rc | 15.902 | 15.902 | met on the schematic |
| collector current of the pair well's vertical PNP at INP 0.7 V and gain 1, against 2% of the 30 uA tail | at most 600 | 0.23131 | nA | ff_hot_high_rc | 0.23131 | 0.23131 | met on the schematic |
| highest IBIAS pin voltage over the supply ramp and every mode | at most 1.2 | 1.0112 | V | ff_hot_high_rc | 1.0112 | 1.0112 | met on the schematic |
| TEST - REF in TM 01 with the bridge at REF + 50 mV and GAIN 11, less the offset read at gain 1 in normal mode | at least -0.5, at most 0.5 | -0.030555 | mV | ff_hot_high_rc | -0.030555 | -0.030555 | met on the schematic |
| TEST - REF in TM 01, as the tester reads it | no limit | -0.054254 | mV | ff_hot_high_rc | -0.054254 | -0.054254 | measured on the schematic (stretch) |
| current out of TEST in TM 10 with the tester holding it at 0.6 V | at least 9, at most 11 | 9.9198 | uA | ff_hot_high_rc | 9.9198 | 9.9198 | met on the schematic |
| VDD current in TM 11, 15 to 20 us after entry | at least -10, at most 1000 | 127.92 | nA | ff_hot_high_rc | 127.92 | 127.92 | met on the schematic |
| TM 11 to 00 at gain 8 until OUT stays within 1 mV of its final value | at most 10 | 1.2263 | us | ff_hot_high_rc | 1.2263 | 1.2263 | met on the schematic |
