// Chopper sequencer that divides CLK by eight into PHI, SAMPLE and EN.
module sequencer (
    input  logic CLK,
    input  logic CHOP,
    input  logic PD,
    input  logic MON,
    output logic PHI,
    output logic SAMPLE,
    output logic EN
);

    // CLEAR
    // CHOP low, PD high or MON high clears every flop at once, so the mode also ends with
    // the clock stopped
    logic clear_b;
    assign clear_b = CHOP & ~PD & ~MON;

    // ENTRY SYNCHRONISER
    // Only the entry is synchronised: EN rises on the second rising CLK edge after the clear
    logic armed;

    always_ff @(posedge CLK or negedge clear_b)
        if (!clear_b) begin
            armed <= 1'b0;
            EN <= 1'b0;
        end else begin
            armed <= 1'b1;
            EN <= armed;
        end

    // COUNTER AND SAMPLE
    // SAMPLE is registered from counts 0 and 4 so that it is high through counts 1 and 5
    logic [2:0] count;

    always_ff @(posedge CLK or negedge clear_b)
        if (!clear_b) begin
            count <= 3'd0;
            SAMPLE <= 1'b0;
        end else if (EN) begin
            count <= count + 3'd1;
            SAMPLE <= count[1:0] == 2'd0;
        end

    assign PHI = count[2];

endmodule
