`timescale 1ps / 1ps

module sequencer_bench;

    logic CLK, CHOP, PD, MON;
    wire PHI, SAMPLE, EN;

    sequencer dut (
        .CLK(CLK), .CHOP(CHOP), .PD(PD), .MON(MON),
        .PHI(PHI), .SAMPLE(SAMPLE), .EN(EN)
    );

    // CHECK COUNTS
    int checks = 0;
    int failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // REFERENCE MODEL
    // Counts rising CLK edges since the clear was released. EN is high from the second
    // edge on, and from there the outputs follow the number of edges since EN rose.
    bit model_clear;
    int edges;

    function automatic bit model_en();
        return !model_clear && edges >= 2;
    endfunction

    function automatic bit model_phi();
        return model_en() && (edges - 2) % 8 >= 4;
    endfunction

    function automatic bit model_sample();
        return model_en() && (edges - 2) % 4 == 1;
    endfunction

    function automatic int model_count();
        return model_en() ? (edges - 2) % 8 : 0;
    endfunction

    task automatic compare(input string where);
        check(PHI === model_phi(), $sformatf("PHI %b, model %b, %s", PHI, model_phi(), where));
        check(SAMPLE === model_sample(),
              $sformatf("SAMPLE %b, model %b, %s", SAMPLE, model_sample(), where));
        check(EN === model_en(), $sformatf("EN %b, model %b, %s", EN, model_en(), where));
    endtask

    // STIMULUS
    // Every input change and clock edge comes from the main sequence, which updates the
    // model in the same step and compares a quarter period later.
    // Times are whole picoseconds, so that edge spacings compare exactly
    time period, last_rise, release_time, clear_time;

    task automatic set_inputs(input bit chop, input bit pd, input bit mon);
        bit clear;
        clear = !chop || pd || mon;
        CHOP = chop;
        PD = pd;
        MON = mon;
        if (clear && !model_clear)
            clear_time = $time;
        if (!clear && model_clear) begin
            release_time = $time;
            edges = 0;
        end
        model_clear = clear;
        #1 compare("after an input change");
    endtask

    task automatic cycles(input int count);
        repeat (count) begin
            #(period / 2 - 1) CLK = 1;
            last_rise = $time;
            if (!model_clear)
                edges++;
            #(period / 4) compare("after a rising edge");
            #(period / 4);
            CLK = 0;
            #1 compare("after a falling edge");
        end
    endtask

    task automatic wait_stopped(input time span);
        #(span) compare("with the clock stopped");
    endtask

    // Runs until the model's count is the one given, at most eight cycles
    task automatic run_to_count(input int count);
        int steps = 0;
        while (model_count() != count && steps < 8) begin
            cycles(1);
            steps++;
        end
        check(model_count() == count, $sformatf("count %0d reached", count));
    endtask

    // EDGE MONITORS
    // Each output edge is timed against the clock, independently of the model
    time phi_edge, sample_rise;
    bit phi_seen, sample_seen;

    always @(PHI)
        if (model_clear)
            check(PHI === 1'b0, "PHI falls at the clear");
        else
            check($time == last_rise, "PHI changes only at a rising CLK edge");

    always @(SAMPLE)
        if (model_clear)
            check(SAMPLE === 1'b0, "SAMPLE falls at the clear");
        else
            check($time == last_rise, "SAMPLE changes only at a rising CLK edge");

    always @(EN)
        if (model_clear)
            check(EN === 1'b0, "EN falls at the clear");
        else
            check($time == last_rise, "EN changes only at a rising CLK edge");

    always @(posedge EN) begin
        check(edges == 2, $sformatf("EN rises on the second rising edge, not edge %0d", edges));
        check($time - release_time < 2 * period, "EN within two periods of the release");
        phi_edge = $time;
        phi_seen = 0;
        sample_seen = 0;
    end

    always @(posedge PHI) begin
        check($time - phi_edge == 4 * period,
              $sformatf("PHI low for four periods, %0t ps", $time - phi_edge));
        phi_edge = $time;
        phi_seen = 1;
    end

    always @(negedge PHI)
        if (!model_clear) begin
            check($time - phi_edge == 4 * period,
                  $sformatf("PHI high for four periods, %0t ps", $time - phi_edge));
            phi_edge = $time;
        end

    always @(posedge SAMPLE) begin
        check($time - phi_edge == period, "SAMPLE rises one period after a PHI edge");
        sample_rise = $time;
        sample_seen = 1;
    end

    always @(negedge SAMPLE)
        if (!model_clear) begin
            check($time - phi_edge == 2 * period, "SAMPLE falls in the middle of a PHI half");
            check($time - sample_rise == period, "SAMPLE high for one period");
        end

    // One chopping stretch from a clear, checked over three whole PHI periods
    task automatic enter_and_chop(input time clock_period);
        period = clock_period;
        cycles(3);
        #(period / 4) set_inputs(1, 0, 0);
        cycles(2 + 3 * 8);
        check(phi_seen && sample_seen, "PHI and SAMPLE toggled");
    endtask

    // SEQUENCE
    localparam time PERIOD_4MHZ = 250_000;
    localparam time PERIOD_8MHZ = 125_000;
    localparam time PERIOD_10MHZ = 100_000;

    initial begin
        period = PERIOD_8MHZ;
        CLK = 0;
        model_clear = 1;
        set_inputs(0, 0, 0);
        cycles(6);

        // Entry at 8 MHz, then CHOP falls with CLK stopped low in count 5
        enter_and_chop(PERIOD_8MHZ);
        run_to_count(5);
        check(PHI && SAMPLE && EN, "all outputs high in count 5");
        wait_stopped(300_000);
        set_inputs(0, 0, 0);
        wait_stopped(2000_000);
        cycles(6);

        // Re-entry, then CHOP falls with CLK stopped high in count 6
        enter_and_chop(PERIOD_8MHZ);
        run_to_count(5);
        #(period / 2 - 1) CLK = 1;
        last_rise = $time;
        edges++;
        #(period / 4) compare("CLK stopped high");
        set_inputs(0, 0, 0);
        wait_stopped(1000_000);
        CLK = 0;
        #1 compare("CLK low again");
        cycles(4);

        // PD clears with CLK running, in count 1
        enter_and_chop(PERIOD_8MHZ);
        run_to_count(1);
        check(SAMPLE && EN, "SAMPLE and EN high in count 1");
        set_inputs(1, 1, 0);
        cycles(8);
        set_inputs(1, 0, 0);
        cycles(2 + 2 * 8);

        // MON clears with CLK stopped, in count 7
        run_to_count(7);
        check(PHI && EN, "PHI and EN high in count 7");
        wait_stopped(200_000);
        set_inputs(1, 0, 1);
        wait_stopped(1000_000);
        cycles(8);
        set_inputs(1, 0, 0);
        cycles(2 + 2 * 8);

        // PD with CHOP low stays cleared, then CLK at 4 and 10 MHz
        set_inputs(0, 1, 0);
        cycles(4);
        set_inputs(0, 0, 0);
        enter_and_chop(PERIOD_4MHZ);
        set_inputs(0, 0, 0);
        enter_and_chop(PERIOD_10MHZ);
        set_inputs(0, 0, 0);
        cycles(4);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
