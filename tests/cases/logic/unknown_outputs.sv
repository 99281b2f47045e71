// Sequencer whose outputs are always unknown.
module sequencer (
    input  logic CLK,
    input  logic CHOP,
    input  logic PD,
    input  logic MON,
    output logic PHI,
    output logic SAMPLE,
    output logic EN
);
    assign PHI = 1'bx;
    assign SAMPLE = 1'bx;
    assign EN = 1'bz;
endmodule
