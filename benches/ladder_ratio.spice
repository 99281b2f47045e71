ladder tap ratio at gain 8
.include $ROOT/spice/ladder.spice

* SOURCES
vdd vdd 0 {vdd}
vref ref_drive 0 0.6
vout out_drive 0 0.65
rref ref_drive ref 10
rout out_drive out 10

* SELECTS
vsel8 sel8_drive 0 {vdd}
vsel8b sel8b_drive 0 0
vsel4 sel4_drive 0 0
vsel4b sel4b_drive 0 {vdd}
vsel2 sel2_drive 0 0
vsel2b sel2b_drive 0 {vdd}
vsel1 sel1_drive 0 0
vsel1b sel1b_drive 0 {vdd}
rsel8 sel8_drive sel8 1k
rsel8b sel8b_drive sel8b 1k
rsel4 sel4_drive sel4 1k
rsel4b sel4b_drive sel4b 1k
rsel2 sel2_drive sel2 1k
rsel2b sel2b_drive sel2b 1k
rsel1 sel1_drive sel1 1k
rsel1b sel1b_drive sel1b 1k

* LADDER
xdut vdd 0 out ref fb sel1 sel1b sel2 sel2b sel4 sel4b sel8 sel8b ladder
cfb fb 0 0.25p

.control
op
let error = 100 * abs((v(fb) - v(ref)) / (v(out) - v(ref)) * 8 - 1)
echo "ratio_error_pct = $&error"
.endc
.end
