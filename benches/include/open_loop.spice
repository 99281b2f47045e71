* BLOCKS
* Wired as in the top cell, with FB parted from INN for the probe
xbias vdd 0 ibias pd pd_b vbp vcp bias
xota vdd 0 inp_int inn out vbp vcp buf buf_b pd pd_b imon ota
xladder vdd 0 out ref fb gain1 gain0 buf buf_b ladder
xtestmux vdd 0 tm1 tm0 inp ref inp_int out imon test pd pd_b buf buf_b testmux

* TIAN PROBE
vprobe fb inn dc 0 ac 0
iprobe 0 inn dc 0 ac 0
