.subckt lepbridgeamp VDD VSS IBIAS INP REF OUT TEST TM1 TM0 GAIN1 GAIN0
xbias VDD VSS IBIAS PD PD_B VBP VCP bias
xota VDD VSS INP_INT INN OUT VBP VCP BUF BUF_B PD IMON ota
xladder VDD VSS OUT REF INN SEL1 SEL1_B SEL2 SEL2_B SEL4 SEL4_B SEL8 SEL8_B ladder
xdecoder VDD VSS GAIN1 GAIN0 BUF BUF_B SEL1 SEL1_B SEL2 SEL2_B SEL4 SEL4_B SEL8 SEL8_B decoder
xtestmux VDD VSS TM1 TM0 INP REF INP_INT OUT IMON TEST PD PD_B BUF BUF_B testmux

* ROUTE LOADS
* Routes between the blocks at 0.1 fF a micrometre: FB from the ladder to INN 100 um and
* INN inside the OTA's reach 200 um, OUT 650 um to the ladder and the test multiplexer,
* REF 150 um from the pin to R1. benches/include/open_loop.spice carries the same loads.
cwire_inn INN VSS 30f
cwire_out OUT VSS 65f
cwire_ref REF VSS 15f
.ends lepbridgeamp
