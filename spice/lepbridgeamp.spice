.subckt lepbridgeamp VDD VSS IBIAS INP REF OUT TEST TM1 TM0 GAIN1 GAIN0 CHOP CLK
xbias VDD VSS IBIAS PD PD_B VBP VCP bias
xota VDD VSS INP_INT INN OUT VBP VCP BUF BUF_B PD IMON NULLP NULLN ota
xladder VDD VSS OUT REF INN SEL1 SEL1_B SEL2 SEL2_B SEL4 SEL4_B SEL8 SEL8_B ladder
xdecoder VDD VSS GAIN1 GAIN0 BUF BUF_B SEL1 SEL1_B SEL2 SEL2_B SEL4 SEL4_B SEL8 SEL8_B decoder
xtestmux VDD VSS TM1 TM0 INP REF INP_INT OUT IMON TEST PD PD_B BUF BUF_B MON testmux

* CHOPPED MODE
* The sequencer's cells run from VDDL, which the chopper driver's header cuts in TM 11. The
* driver's SEQ_CLEAR is PD held on until VDDL is back, so the sequencer starts from reset, and
* its CLK receiver gives the cells CLK_SEQ.
xnuller VDD VSS INP_INT INN NULLP NULLN VBP PH1 PH1_B PH2 PH2_B SAMPLE SAMPLE_B EN EN_B nuller
xchopdrive VDD VSS PD CLK VDDL CLK_SEQ SEQ_CLEAR PHI SAMPLE_SEQ EN_SEQ PH1 PH1_B PH2 PH2_B SAMPLE SAMPLE_B EN EN_B chopdrive
xsequencer VDDL VSS CLK_SEQ CHOP SEQ_CLEAR MON PHI SAMPLE_SEQ EN_SEQ sequencer

* ROUTE LOADS
* Routes between the blocks at 0.1 fF a micrometre: FB from the ladder to INN 100 um and
* INN inside the OTA's reach 200 um, OUT 650 um to the ladder and the test multiplexer,
* REF 150 um from the pin to R1. benches/include/open_loop.spice carries the same loads.
cwire_inn INN VSS 30f
cwire_out OUT VSS 65f
cwire_ref REF VSS 15f

* The nuller sits beside the OTA's pair, 50 um from INP_INT and INN, 100 um from NULLP and
* NULLN. CLK runs 200 um from its pad to the chopper driver's receiver, CHOP as far to the
* sequencer, and CLK_SEQ 30 um from the receiver to the cells.
cwire_inp_int_nuller INP_INT VSS 5f
cwire_inn_nuller INN VSS 5f
cwire_nullp NULLP VSS 10f
cwire_nulln NULLN VSS 10f
cwire_clk CLK VSS 20f
cwire_chop CHOP VSS 20f
cwire_clk_seq CLK_SEQ VSS 3f
.ends lepbridgeamp
