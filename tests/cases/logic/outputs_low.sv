// Sequencer whose outputs never leave zero.
module sequencer (
    input  logic CLK,
    input  logic CHOP,
    input  logic PD,
    input  logic MON,
    output logic PHI,
    output logic SAMPLE,
    output logic EN
);
    assign PHI = 1'b0;
    assign SAMPLE = 1'b0;
    assign EN = 1'b0;
endmodule
