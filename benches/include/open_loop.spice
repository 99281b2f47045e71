* BLOCKS
* Wired as in the top cell, with FB parted from INN for the probe. The OTA has its own
* supply pin so that the icmr bench can read its current.
xbias vdd 0 ibias pd pd_b vbp vcp bias
vsupply_ota vdd vdd_ota 0
xota vdd_ota 0 inp_int inn out vbp vcp buf buf_b pd imon ota
xladder vdd 0 out ref fb sel1 sel1_b sel2 sel2_b sel4 sel4_b sel8 sel8_b ladder
xdecoder vdd 0 gain1 gain0 buf buf_b sel1 sel1_b sel2 sel2_b sel4 sel4_b sel8 sel8_b decoder
xtestmux vdd 0 tm1 tm0 inp ref inp_int out imon test pd pd_b buf buf_b testmux

* ROUTE LOADS
* As in the top cell, with the FB and INN share of the route on each side of the probe
cwire_fb fb 0 10f
cwire_inn inn 0 20f
cwire_out out 0 65f
cwire_ref ref 0 15f

* TIAN PROBE
vprobe fb inn dc 0 ac 0
iprobe 0 inn dc 0 ac 0
