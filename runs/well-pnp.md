# Vertical PNP of the pair well

Run: `signoff sim signoff/lepbridgeamp.toml well_pnp --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on the schematic of every block. The bench (benches/well_pnp.spice) holds the whole circuit at gain 1 with INP at 0.7 V, reads the tail and well voltages of the OTA, and applies them to the kit's sky130_fd_pr__pnp_05v5_W3p40L3p40 with mult = 24 (the pair's 278 um^2 of p+ sources), collector on the substrate. The PNP is outside the signal path.

| corner | forward bias of the well (mV) | collector current (nA) | share of the 30 uA tail |
|---|---|---|---|
| tt | 252 | 0.0012 | 4e-6 % |
| ss_cold | 284 | 0.0013 | 4e-6 % |
| ss_hot | 172 | 0.25 | 0.0008 % |
| ff_cold | 277 | 0.0012 | 4e-6 % |
| ff_hot | 173 | 0.29 | 0.0010 % |

The figures at 27 C and -40 C sit at about 1 pA, which is the simulator's gmin across the junctions rather than the device. At 125 C the collector takes 0.29 nA at most, far below the 2% of the tail (600 nA) at which the well fraction would have to fall, so it stays at 2/11. Row well_pnp_collector holds this figure at every corner in the sign-off run.
