.subckt lepbridgeamp VDD VSS IBIAS INP REF OUT TEST TM1 TM0 GAIN1 GAIN0
xbias VDD VSS IBIAS PD PD_B VBP VCP bias
xota VDD VSS INP_INT FB OUT VBP VCP BUF BUF_B PD PD_B IMON ota
xladder VDD VSS OUT REF FB GAIN1 GAIN0 BUF BUF_B ladder
xtestmux VDD VSS TM1 TM0 INP REF INP_INT OUT IMON TEST PD PD_B BUF BUF_B testmux
.ends lepbridgeamp
