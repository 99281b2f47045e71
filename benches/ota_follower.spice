lepbridgeamp OTA alone as a gain-1 follower
.include $ROOT/spice/bias.spice
.include $ROOT/spice/nuller.spice

* SOURCES
vdd vdd 0 {vdd}
vinp inp_drive 0 0.6
rinp inp_drive inp 500
vbuf buf_drive 0 0
rbuf buf_drive buf 1k
vbuf_b buf_b_drive 0 {vdd}
rbuf_b buf_b_drive buf_b 1k
vpd pd_drive 0 0
rpd pd_drive pd 1k
vpd_b pd_b 0 {vdd}

* BIAS CURRENT
* 10 uA from the bench through 10 MOhm in parallel with 1 pF
ibias_source 0 ibias 10u
rbias_source ibias 0 10meg
cbias_source ibias 0 1p

* BLOCKS
xbias vdd 0 ibias pd pd_b vbp vcp bias
xota vdd 0 inp out out vbp vcp buf buf_b pd imon nullp nulln ota

* NULLER
* Disabled, as with CHOP = 0, so it holds NULLP and NULLN at its common-mode level
xnuller vdd 0 inp out nullp nulln vbp low high low high low high low high nuller
vlow low_drive 0 0
rlow low_drive low 1k
vhigh high_drive 0 {vdd}
rhigh high_drive high 1k

* LOAD
cout out 0 2p
rload out load_ref 160k
vload load_ref 0 0.6

.control
op
let offset = 1000 * abs(v(out) - v(inp))
echo "offset_mv = $&offset"
.endc
.end
