`timescale 1ps / 1ps

module sequencer_reset;

    localparam time PERIOD = 125_000;

    // Three sequencers power up under each of the three clears, a fourth with the clock running
    logic CLK, RUNNING_CLK, CHOP, PD, MON;
    wire [3:0] PHI, SAMPLE, EN;

    sequencer by_chop (
        .CLK(CLK), .CHOP(CHOP), .PD(1'b0), .MON(1'b0),
        .PHI(PHI[0]), .SAMPLE(SAMPLE[0]), .EN(EN[0])
    );

    sequencer by_pd (
        .CLK(CLK), .CHOP(1'b1), .PD(PD), .MON(1'b0),
        .PHI(PHI[1]), .SAMPLE(SAMPLE[1]), .EN(EN[1])
    );

    sequencer by_mon (
        .CLK(CLK), .CHOP(1'b1), .PD(1'b0), .MON(MON),
        .PHI(PHI[2]), .SAMPLE(SAMPLE[2]), .EN(EN[2])
    );

    sequencer clocked (
        .CLK(RUNNING_CLK), .CHOP(CHOP), .PD(1'b0), .MON(1'b0),
        .PHI(PHI[3]), .SAMPLE(SAMPLE[3]), .EN(EN[3])
    );

    // UNKNOWN COUNT
    int checks = 0;
    int unknown_outputs = 0;

    task automatic report(input int unit, input string output_name, input string where);
        unknown_outputs++;
        $display("UNKNOWN at %0t ps: %s of sequencer %0d %s", $time, output_name, unit, where);
    endtask

    task automatic sample_outputs(input string where);
        for (int unit = 0; unit < 4; unit++) begin
            checks += 3;
            if ($isunknown(PHI[unit])) report(unit, "PHI", where);
            if ($isunknown(SAMPLE[unit])) report(unit, "SAMPLE", where);
            if ($isunknown(EN[unit])) report(unit, "EN", where);
        end
    endtask

    task automatic cycles(input int count, input string where);
        repeat (count) begin
            #(PERIOD / 2) CLK = 1;
            #(PERIOD / 4) sample_outputs(where);
            #(PERIOD / 4) CLK = 0;
            #(PERIOD / 4) sample_outputs(where);
        end
    endtask

    task automatic set_clears(input bit active);
        CHOP = !active;
        PD = active;
        MON = active;
    endtask

    initial begin
        RUNNING_CLK = 0;
        forever #(PERIOD / 2) RUNNING_CLK = !RUNNING_CLK;
    end

    // POWER-UP WITH THE CLEAR APPLIED
    initial begin
        CLK = 0;
        set_clears(1);
        #1 sample_outputs("at power-up");
        #(PERIOD) sample_outputs("at power-up with CLK low");
        cycles(4, "under the clear");

        // AFTER A CLEAR
        set_clears(0);
        cycles(20, "while chopping");
        #(PERIOD / 8) set_clears(1);
        #1 sample_outputs("at the clear with CLK stopped");
        #(4 * PERIOD) sample_outputs("under the clear with CLK stopped");
        cycles(4, "after the clear");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
