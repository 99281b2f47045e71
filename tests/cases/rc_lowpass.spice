first-order low-pass of 1 kOhm and 1 nF for the raw-file reader
vin in 0 dc 0 ac 1 pulse(0 1 1u 1n 1n 1 2)
r1 in out 1k
c1 out 0 1n
.control
ac dec 20 1k 10meg
write ac_binary.raw v(out)
tran 10n 10u
write tran_binary.raw v(out) v(in)
set filetype=ascii
setplot ac1
write ac_ascii.raw v(out)
setplot tran1
write tran_ascii.raw v(out) v(in)
write tran_ascii_two_plots.raw v(out)
set appendwrite
setplot ac1
write tran_ascii_two_plots.raw v(out)
.endc
.end
