// Sequencer whose body does not compile.
module sequencer (
    input  logic CLK,
    input  logic CHOP,
    input  logic PD,
    input  logic MON,
    output logic PHI,
    output logic SAMPLE,
    output logic EN
);
    assign PHI = count[2]
endmodule
