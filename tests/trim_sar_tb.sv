// Trim search logic testbench

`timescale 1ns/1ps

module trim_sar_tb;

    localparam real HALF_PERIOD = 2000.0;

    // Delay of diotra_ctl's registers and gates behind a falling edge (ns)
    // start and the release of rst_n come from those registers, so the testbench moves
    // them this long after a falling edge, after the checks 1 ns after the edge.
    localparam real CLOCK_TO_OUTPUT = 5.0;

    logic       clk = 1'b1;
    logic       rst_n;
    logic       start = 1'b0;
    logic       above = 1'b0;
    logic [4:0] code;
    logic       half;
    logic       done;
    logic       armed;

    int crossing = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int reset_cases = 0;

    // Reset assertion delays after a falling edge (ns)
    // The whole period puts the assertion right on the next falling edge.
    realtime reset_delays[] = '{0.001, 1000.0, 2000.0, 3999.999, 4000.0};

    trim_sar dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .above(above),
        .code(code),
        .half(half),
        .done(done),
        .armed(armed)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // Stop a testbench that hangs
    initial begin
        #(20_000_000);
        $display("FAIL %0t: testbench timed out", $realtime);
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $fatal(1, "trim_sar testbench timed out");
    end

    // Decide on the rising edge like the comparator, which holds its output until the next one
    always @(posedge clk) above <= (code <= crossing);

    task automatic check(input logic condition, input string what);
        if ((^{code, half, done, armed} === 1'bx)) begin
            failures++;
            $display("FAIL %0t: %s, outputs unknown (code=%b half=%b done=%b armed=%b)", $realtime, what, code, half, done, armed);
        end else if (!condition) begin
            failures++;
            $display("FAIL %0t: %s (code=%b half=%b done=%b armed=%b)", $realtime, what, code, half, done, armed);
        end
    endtask

    task automatic check_known(input string what);
        if ((^{code, half, done, armed} === 1'bx)) begin
            unknown_outputs++;
            $display("FAIL %0t: %s, outputs unknown (code=%b half=%b done=%b armed=%b)", $realtime, what, code, half, done, armed);
        end
    endtask

    task automatic check_reset_state(input string what);
        check(code == 5'b10000 && half == 1'b1 && done == 1'b0 && armed == 1'b0, what);
    endtask

    // Wait for the moment after a falling edge at which diotra_ctl's registers move
    task automatic after_falling_edge();
        @(negedge clk);
        #(CLOCK_TO_OUTPUT);
    endtask

    // Release reset after a falling edge, then check that the logic stays idle
    task automatic release_reset(input int edges, input string what);
        after_falling_edge();
        rst_n = 1'b1;
        repeat (edges) @(negedge clk);
        #1;
        check_reset_state(what);
    endtask

    // Raise start, hold it for hold_clocks falling edges and follow the search until done
    // armed is high until the next falling edge, which starts the search.
    task automatic search(input int crossing_value, input int hold_clocks, input string what);
        int edges;
        logic [4:0] idle_code;
        logic       idle_done;
        crossing = crossing_value;
        edges = 0;
        idle_code = code;
        idle_done = done;
        after_falling_edge();
        start = 1'b1;
        #1;
        check(armed == 1'b1 && code == idle_code && half == 1'b1 && done == idle_done,
              {what, ": armed with the outputs held"});

        for (int k = 0; k < 12 && !(edges > 0 && done); k++) begin
            @(negedge clk);
            #1;
            edges++;
            if (edges == 1)
                check(code == 5'b10000 && half == 1'b0 && done == 1'b0 && armed == 1'b0, {what, ": start edge"});
            else if (edges < 6)
                check(half == 1'b0 && done == 1'b0 && armed == 1'b0, {what, ": half low and done low while searching"});
            #(CLOCK_TO_OUTPUT - 1);
            if (edges >= hold_clocks)
                start = 1'b0;
        end

        check(edges == 6, $sformatf("%s: done after %0d falling edges, expected 6", what, edges));
        check(done == 1'b1 && half == 1'b1 && armed == 1'b0, {what, ": done and half high at the end"});
        check(code == crossing_value[4:0],
              $sformatf("%s: code %0d, expected %0d", what, code, crossing_value));
    endtask

    // Assert reset a given time after a falling edge of a search, release it after a falling edge, then search again
    task automatic reset_in_search(input int edges_into_search, input realtime assert_delay, input int crossing_value);
        string what;
        what = $sformatf("reset %0.3f ns after falling edge %0d of a search", assert_delay, edges_into_search);
        crossing = 31 - crossing_value;

        // Start a search and let it run
        after_falling_edge();
        start = 1'b1;
        repeat (edges_into_search) @(negedge clk);
        #(assert_delay);

        // Lower start with reset, as the reset input registers of diotra_ctl do
        rst_n = 1'b0;
        start = 1'b0;
        #0.001;
        check_known({what, ": outputs known at once"});
        check_reset_state({what, ": reset state at once"});

        // Hold reset over two falling edges
        repeat (2) @(negedge clk);
        #1;
        check_reset_state({what, ": reset held over falling edges"});

        // Release, then stay idle with start low
        after_falling_edge();
        rst_n = 1'b1;
        for (int edges = 1; edges <= 3; edges++) begin
            @(negedge clk);
            #1;
            check_known({what, ": outputs known after release"});
            check_reset_state($sformatf("%s: idle on falling edge %0d after release", what, edges));
        end

        search(crossing_value, 2, {what, ": full search after reset"});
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
        release_reset(3, "idle after reset");
        check_known("after reset release");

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
            check(code == 5'd22 && done == 1'b1 && half == 1'b1 && armed == 1'b0, "no restart while start stays high");
        end
        after_falling_edge();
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
        after_falling_edge();
        start = 1'b1;
        repeat (3) @(negedge clk);
        #(CLOCK_TO_OUTPUT);
        start = 1'b0;
        #(HALF_PERIOD);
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
        // diotra_ctl keeps start low in reset, and the edge detector resets high for a
        // start that is driven straight from a pin.
        $display("start high through reset");
        after_falling_edge();
        start = 1'b1;
        #(HALF_PERIOD);
        rst_n = 1'b0;
        #1;
        check_reset_state("reset with start high");
        release_reset(4, "no search while start stayed high through reset");
        after_falling_edge();
        start = 1'b0;
        repeat (2) @(negedge clk);
        search(9, 2, "search after start fell and rose");

        // Interrupt a search at each of its falling edges
        $display("reset at every step of a search");
        for (int edges = 1; edges <= 7; edges++) begin
            reset_in_search(edges, reset_delays[edges % 5], (edges * 9 + 4) % 32);
            reset_cases++;
        end
        $display("%0d resets during a search done, failures so far %0d", reset_cases, failures);

        // Report the counts and end normally, because signoff judges them as figures
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
