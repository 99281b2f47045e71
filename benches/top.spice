lepbridgeamp whole circuit from a supply ramp through every GAIN and TM code
.include $ROOT/spice/lepbridgeamp.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/top_cell.spice

* SEQUENCE
* Each GAIN code holds two bridge states (REF - 50 mV, REF + 50 mV) for 10 us each,
* from 20 us. TM then walks 01 (offset read), 10 (monitor), 11 (power-down) and 00.
* Edges are 10 ns. The times below are read back by the post script.
vdd vdd 0 pwl(0 0 10u {vdd})
vbridge bridge 0 pwl(0 0.55
+ 30u 0.55 30.01u 0.65 40u 0.65 40.01u 0.55
+ 50u 0.55 50.01u 0.65 60u 0.65 60.01u 0.55
+ 70u 0.55 70.01u 0.65 80u 0.65 80.01u 0.55
+ 90u 0.55 90.01u 0.65)
vgain0 gain0_drive 0 pwl(0 0 40u 0 40.01u {vdd} 60u {vdd} 60.01u 0 80u 0 80.01u {vdd})
vgain1 gain1_drive 0 pwl(0 0 60u 0 60.01u {vdd})
vchop chop_drive 0 0
vclk clk_drive 0 0
vtm0 tm0_drive 0 pwl(0 0 100u 0 100.01u {vdd} 125u {vdd} 125.01u 0 135u 0 135.01u {vdd} 155u {vdd} 155.01u 0)
vtm1 tm1_drive 0 pwl(0 0 125u 0 125.01u {vdd} 155u {vdd} 155.01u 0)

* TESTER FORCE
* The tester holds TEST at 0.6 V while it reads the monitor current
vforce force 0 0.6
vforce_on force_on 0 pwl(0 0 126u 0 126.01u 1 134u 1 134.01u 0)
sforce force test force_on 0 tester_relay
.model tester_relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
save v(out) v(inp) v(ref) v(test) v(ibias) i(vdd) i(vforce)
tran 10n 185u 0 20n
write top.raw v(out) v(inp) v(ref) v(test) v(ibias) i(vdd) i(vforce)
.endc
.end
