// Trim search logic testbench

`timescale 1ns/1ps

module trim_sar_tb;

    localparam real HALF_PERIOD = 2000.0;

    logic       clk = 1'b1;
    logic       rst_n;
    logic       start = 1'b0;
    logic       above = 1'b0;
    logic [4:0] code;
    logic       half;
    logic       done;

    int crossing = 0;
    int failures = 0;
    int unknown_outputs = 0;

    trim_sar dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .above(above),
        .code(code),
        .half(half),
        .done(done)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // Decide on the rising edge like the comparator, which holds its output until the next one
    always @(posedge clk) above <= (code <= crossing);

    task automatic check(input logic condition, input string what);
        if ((^{code, half, done} === 1'bx)) begin
            failures++;
            $display("FAIL %0t: %s, outputs unknown (code=%b half=%b done=%b)", $realtime, what, code, half, done);
        end else if (!condition) begin
            failures++;
            $display("FAIL %0t: %s (code=%b half=%b done=%b)", $realtime, what, code, half, done);
        end
    endtask

    task automatic check_known(input string what);
        if ((^{code, half, done} === 1'bx)) begin
            unknown_outputs++;
            $display("FAIL %0t: %s, outputs unknown (code=%b half=%b done=%b)", $realtime, what, code, half, done);
        end
    endtask

    task automatic check_reset_state(input string what);
        check(code == 5'b10000 && half == 1'b1 && done == 1'b0, what);
    endtask

    // Release reset between clock edges, then check that the logic stays idle
    task automatic release_reset(input int edges, input string what);
        @(posedge clk);
        #(HALF_PERIOD / 2);
        rst_n = 1'b1;
        repeat (edges) @(negedge clk);
        #1;
        check_reset_state(what);
    endtask

    // Raise start, hold it for hold_clocks falling edges and follow the search until done
    task automatic search(input int crossing_value, input int hold_clocks, input string what);
        int edges;
        crossing = crossing_value;
        edges = 0;
        @(posedge clk);
        start = 1'b1;

        for (int k = 0; k < 10 && !(edges > 0 && done); k++) begin
            @(negedge clk);
            #1;
            edges++;
            if (edges == 1)
                check(code == 5'b10000 && half == 1'b0 && done == 1'b0, {what, ": start edge"});
            else if (edges < 6)
                check(half == 1'b0 && done == 1'b0, {what, ": half low and done low while searching"});
            @(posedge clk);
            if (edges >= hold_clocks)
                start = 1'b0;
        end

        check(edges == 6, $sformatf("%s: done after %0d falling edges, expected 6", what, edges));
        check(done == 1'b1 && half == 1'b1, {what, ": done and half high at the end"});
        check(code == crossing_value[4:0],
              $sformatf("%s: code %0d, expected %0d", what, code, crossing_value));
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("trim_sar testbench");

        // Assert reset from power-up and check the outputs
        rst_n = 1'b0;
        #1;
        check_known("right after reset");
        check_reset_state("reset state");
        repeat (2) @(posedge clk);
        #(HALF_PERIOD / 2);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        #1;
        check_known("after reset release");
        check_reset_state("idle after reset");

        // Search every crossing
        $display("searching all 32 crossings");
        for (int value = 0; value < 32; value++)
            search(value, 2, $sformatf("crossing %0d", value));
        $display("all crossings done, failures so far %0d", failures);

        // Start with a single-clock pulse
        $display("single-clock start pulse");
        search(11, 1, "single-clock pulse");

        // Hold start high past done
        $display("start held high past done");
        search(22, 100, "start held high");
        for (int k = 0; k < 12; k++) begin
            @(negedge clk);
            #1;
            check(code == 5'd22 && done == 1'b1 && half == 1'b1, "no restart while start stays high");
        end
        @(posedge clk);
        start = 1'b0;
        repeat (2) @(negedge clk);
        #1;
        check(code == 5'd22 && done == 1'b1 && half == 1'b1, "result held after start falls");

        // Search again after start went low
        $display("second search after start went low");
        search(5, 2, "second search");

        // Reset in the middle of a search
        $display("reset during a search");
        crossing = 27;
        @(posedge clk);
        start = 1'b1;
        repeat (3) @(negedge clk);
        @(posedge clk);
        start = 1'b0;
        #(HALF_PERIOD / 2);
        rst_n = 1'b0;
        #1;
        check_known("right after reset during a search");
        check_reset_state("asynchronous reset during a search");
        repeat (2) @(negedge clk);
        #1;
        check_reset_state("reset held over falling edges");
        release_reset(3, "no search after reset release");
        search(27, 2, "search after reset");

        // Hold start high through a reset: no search until start falls and rises again
        $display("start high through reset");
        @(posedge clk);
        start = 1'b1;
        #(HALF_PERIOD / 2);
        rst_n = 1'b0;
        #1;
        check_reset_state("reset with start high");
        release_reset(4, "no search while start stayed high through reset");
        @(posedge clk);
        start = 1'b0;
        repeat (2) @(negedge clk);
        search(9, 2, "search after start fell and rose");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures > 0 || unknown_outputs > 0)
            $fatal(1, "trim_sar testbench failed");
        $finish;
    end

endmodule
