* BLOCKS
* Wired as in the top cell, with FB parted from INN for the probe. The OTA has its own
* supply pin so that the icmr bench can read its current.
xbias vdd 0 ibias pd pd_b vbp vcp bias
vsupply_ota vdd vdd_ota 0
xota vdd_ota 0 inp_int inn out vbp vcp buf buf_b pd imon nullp nulln ota
xladder vdd 0 out ref fb sel1 sel1_b sel2 sel2_b sel4 sel4_b sel8 sel8_b ladder
xdecoder vdd 0 gain1 gain0 buf buf_b sel1 sel1_b sel2 sel2_b sel4 sel4_b sel8 sel8_b decoder
xtestmux vdd 0 tm1 tm0 inp ref inp_int out imon test pd pd_b buf buf_b mon testmux

* CHOPPED MODE
* The sequencer's outputs come from bench sources through 1 kOhm, so a bench can hold the
* chopper in one phase. The driver closes the hold switch only for a moment after each
* SAMPLE, so the bench drives the nuller's SAMPLE pins itself and keeps the hold closed.
* The sequencer's cells would load VDDL, CLEAR and CLK_SEQ; with the clock stopped they draw only
* leakage. The CLK pin is held low.
xnuller vdd 0 inp_int inn nullp nulln vbp ph1 ph1_b ph2 ph2_b hold hold_b en en_b nuller
xchopdrive vdd 0 pd clk_pin vddl clk_seq clear phi sample_seq en_seq ph1 ph1_b ph2 ph2_b sample sample_b en en_b chopdrive
rphi phi_drive phi 1k
rsample sample_drive sample_seq 1k
ren en_drive en_seq 1k
vhold hold_drive 0 {vdd}
rhold hold_drive hold 1k
rhold_b 0 hold_b 1k
csample sample 0 10f
csample_b sample_b 0 10f
cvddl_cells vddl 0 0.5p
cclear clear 0 5f
cclk_seq clk_seq 0 15f
rclk_pin clk_pin 0 1k

* ROUTE LOADS
* As in the top cell, with the FB and INN share of the route on each side of the probe
cwire_fb fb 0 10f
cwire_inn inn 0 20f
cwire_out out 0 65f
cwire_ref ref 0 15f
cwire_inp_int_nuller inp_int 0 5f
cwire_inn_nuller inn 0 5f
cwire_nullp nullp 0 10f
cwire_nulln nulln 0 10f

* TIAN PROBE
vprobe fb inn dc 0 ac 0
iprobe 0 inn dc 0 ac 0
