* BLOCKS
* Wired as in the top cell at TM 00, with the chopper driver and its pins added. Each bench
* places the nuller itself, so that it can probe NULLP or drive the nuller's inputs alone;
* the OTA's inputs from it are nodes nullp_ota and nulln_ota. The chopper driver has its own supply source.
xbias vdd 0 ibias pd pd_b vbp vcp bias
xota vdd 0 inp_int inn out vbp vcp buf buf_b pd imon nullp_ota nulln_ota ota
xladder vdd 0 out ref inn sel1 sel1_b sel2 sel2_b sel4 sel4_b sel8 sel8_b ladder
xdecoder vdd 0 gain1 gain0 buf buf_b sel1 sel1_b sel2 sel2_b sel4 sel4_b sel8 sel8_b decoder
xtestmux vdd 0 tm1 tm0 inp ref inp_int out imon test pd pd_b buf buf_b mon testmux
vsupply_chopdrive vdd vdd_chopdrive 0
xchopdrive vdd_chopdrive 0 pd clk_pin vddl clk_seq clear phi sample_in en_in ph1 ph1_b ph2 ph2_b sample sample_b en en_b chopdrive

* ROUTE LOADS
* As in the top cell: 50 um from INP_INT and INN to the nuller, 100 um from NULLP and NULLN
* to the OTA
cwire_inn inn 0 30f
cwire_out out 0 65f
cwire_ref ref 0 15f
cwire_inp_nuller inp_int 0 5f
cwire_inn_nuller inn 0 5f
cwire_nullp nullp_ota 0 10f
cwire_nulln nulln_ota 0 10f

* SEQUENCER PINS
* The sequencer's outputs through 1 kOhm; its cells load VDDL with their own decoupling, its
* clear input loads CLEAR and its six clock pins load CLK_SEQ. The CLK pin is held low.
rphi phi_drive phi 1k
rsample sample_drive sample_in 1k
ren en_drive en_in 1k
cvddl_cells vddl 0 0.5p
cclear clear 0 5f
cclk_seq clk_seq 0 15f
rclk_pin clk_pin 0 1k
