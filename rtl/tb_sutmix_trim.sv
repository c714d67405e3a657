// Self-checking testbench of sutmix_trim against a behavioural mixer offset

`timescale 1ns / 1ps

module tb_sutmix_trim;

    localparam real PERIOD = 20.0;
    localparam int SEARCH_CYCLES = 10;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic       load = 1'b0;
    logic [4:0] code_in = 5'b00000;
    logic [4:0] code;
    logic       trim_en;
    logic       cmp_clk;
    logic       busy;
    logic       done;

    int passed = 0;
    int failed = 0;
    int reset_unknowns = 0;

    sutmix_trim dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Analog side in LSB units. The extra N-side unit adds half a step while
    // trim_en is high, and the comparator holds its decision from the rising
    // cmp_clk, as the StrongARM and its SR latch do.
    real offset_lsb = 0.0;

    function automatic real residual(input logic [4:0] value, input logic half_step);
        return offset_lsb - ($itor(value) - 15.5) + (half_step ? 0.5 : 0.0);
    endfunction

    always @(posedge cmp_clk) cmp <= #2 (residual(code, trim_en) > 0.0);

    // search bookkeeping
    int busy_cycles = 0;
    int strobes = 0;
    int searches = 0;
    logic trim_en_gap = 1'b0;

    always @(posedge clk) begin
        if (busy) begin
            busy_cycles <= busy_cycles + 1;
            if (!trim_en) trim_en_gap <= 1'b1;
        end else if (trim_en) begin
            trim_en_gap <= 1'b1;
        end
    end

    always @(posedge cmp_clk) strobes++;
    always @(posedge busy) searches++;

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0d ns: %s", $time, message);
        end
    endtask

    task automatic clear_counts();
        busy_cycles = 0;
        strobes = 0;
        searches = 0;
        trim_en_gap = 1'b0;
    endtask

    // Inputs change on the falling clock, away from the sampling edge.
    task automatic idle(input int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic wait_done();
        int guard = 0;
        @(negedge clk);
        while (!done && guard < 4 * SEARCH_CYCLES) begin
            @(negedge clk);
            guard++;
        end
    endtask

    function automatic logic [4:0] nearest_code();
        real best = 1.0e9;
        logic [4:0] choice = 5'd0;
        for (int value = 0; value < 32; value++) begin
            real distance = residual(5'(value), 1'b0);
            if (distance < 0.0) distance = -distance;
            if (distance < best - 1.0e-9) begin
                best = distance;
                choice = 5'(value);
            end
        end
        return choice;
    endfunction

    function automatic int unknown_outputs();
        return int'($isunknown(code)) + int'($isunknown(trim_en)) + int'($isunknown(cmp_clk))
             + int'($isunknown(busy)) + int'($isunknown(done));
    endfunction

    task automatic check_reset_state(input string when);
        int unknowns = unknown_outputs();
        reset_unknowns += unknowns;
        check(unknowns == 0, $sformatf("%0d unknown outputs %s", unknowns, when));
        check(code === 5'b10000 && trim_en === 1'b0 && cmp_clk === 1'b0 && busy === 1'b0
              && done === 1'b0,
              $sformatf("outputs %b %b %b %b %b are not the reset values %s",
                        code, trim_en, cmp_clk, busy, done, when));
    endtask

    // One search at a given offset, checked for result, length and strobes.
    task automatic search_at(input real offset);
        logic [4:0] expected;
        real got, best;
        offset_lsb = offset;
        expected = nearest_code();
        clear_counts();
        pulse_start();
        wait_done();
        got = residual(code, 1'b0);
        best = residual(expected, 1'b0);
        if (got < 0.0) got = -got;
        if (best < 0.0) best = -best;

        // Exact ties (offset on a half step) may end on either neighbour.
        check(got <= best + 1.0e-9,
              $sformatf("offset %.2f LSB ended on %0d, nearest is %0d", offset, code, expected));
        check(busy_cycles == SEARCH_CYCLES,
              $sformatf("offset %.2f LSB search took %0d cycles", offset, busy_cycles));
        check(strobes == 5, $sformatf("offset %.2f LSB gave %0d strobes", offset, strobes));
        check(!trim_en_gap && !trim_en && !cmp_clk,
              $sformatf("offset %.2f LSB trim_en or cmp_clk out of the search", offset));
    endtask

    initial begin
        int done_low;

        // reset from time zero, before any clock edge
        rst_n = 1'b0;
        #1;
        check_reset_state("in reset before the first clock");
        idle(3);
        check_reset_state("in reset with the clock running");
        #3 rst_n = 1'b1;
        idle(2);
        check_reset_state("after reset");

        // offset sweep over the trim range and past both ends
        for (int step = -180; step <= 180; step += 3) search_at(step / 10.0);
        search_at(0.05);
        search_at(-0.05);

        // one-cycle load pulse while idle
        @(negedge clk) begin
            code_in = 5'b01101;
            load = 1'b1;
        end
        @(negedge clk) begin
            load = 1'b0;
            code_in = 5'b00010;
        end
        idle(5);
        check(code == 5'd13, $sformatf("one-cycle load gave %0d, expected 13", code));
        check(done, "load cleared done");

        // load during a search is ignored
        offset_lsb = 4.2;
        clear_counts();
        pulse_start();
        idle(3);
        @(negedge clk) begin
            code_in = 5'b00011;
            load = 1'b1;
        end
        @(negedge clk) load = 1'b0;
        wait_done();
        idle(3);
        check(code == nearest_code(), $sformatf("load during a search changed the result to %0d", code));

        // start held high for 40 cycles runs one search
        offset_lsb = -7.3;
        clear_counts();
        @(negedge clk) start = 1'b1;
        idle(40);
        @(negedge clk) start = 1'b0;
        idle(15);
        check(searches == 1, $sformatf("start held for 40 cycles ran %0d searches", searches));
        check(code == nearest_code(), $sformatf("held start ended on %0d", code));

        // done holds until the next start, then falls as busy rises
        done_low = 0;
        repeat (50) begin
            @(negedge clk);
            if (!done) done_low++;
        end
        check(done_low == 0, $sformatf("done fell for %0d idle cycles", done_low));
        @(negedge clk) start = 1'b1;
        @(posedge clk) #1;
        check(!done && busy, "done did not fall when the next search began");
        @(negedge clk) start = 1'b0;
        wait_done();

        // asynchronous reset in the middle of a search
        offset_lsb = 9.9;
        pulse_start();
        idle(4);
        #3 rst_n = 1'b0;
        #1 check_reset_state("during a reset mid-search");
        idle(2);
        check_reset_state("held in reset");
        #3 rst_n = 1'b1;
        idle(2);
        check_reset_state("after a reset mid-search");
        search_at(9.9);

        $display("failures = %0d", failed);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        // sign-off judges the printed counts itself, so it asks for no $fatal
        if (failed != 0 && !$test$plusargs("counts_only")) $fatal(1, "trim logic testbench failed");
        $finish;
    end

endmodule
