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
    int phase_cases = 0;
    int reset_cases = 0;

    // TRIM delays after a falling edge around both clock edges (ns)
    // The whole period puts TRIM right on the next falling edge.
    realtime edge_delays[] = '{0.001, 1.0, 10.0, 1990.0, 1999.0, 1999.999, 2001.0, 2010.0,
                                3990.0, 3999.0, 3999.999, 4000.0};

    // Reset assertion and release delays after a falling edge (ns)
    realtime reset_delays[] = '{0.001, 1000.0, 2000.0, 3999.999, 4000.0};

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
    // The first falling edge only registers TRIM, so the search starts on the second.
    task automatic search(input int crossing_value, input int hold_clocks, input string what);
        int edges;
        logic [4:0] idle_code;
        logic       idle_done;
        crossing = crossing_value;
        edges = 0;
        idle_code = code;
        idle_done = done;
        @(posedge clk);
        start = 1'b1;

        for (int k = 0; k < 12 && !(edges > 1 && done); k++) begin
            @(negedge clk);
            #1;
            edges++;
            if (edges == 1)
                check(code == idle_code && half == 1'b1 && done == idle_done, {what, ": outputs held while TRIM is registered"});
            else if (edges == 2)
                check(code == 5'b10000 && half == 1'b0 && done == 1'b0, {what, ": start edge"});
            else if (edges < 7)
                check(half == 1'b0 && done == 1'b0, {what, ": half low and done low while searching"});
            @(posedge clk);
            if (edges >= hold_clocks)
                start = 1'b0;
        end

        check(edges == 7, $sformatf("%s: done after %0d falling edges, expected 7", what, edges));
        check(done == 1'b1 && half == 1'b1, {what, ": done and half high at the end"});
        check(code == crossing_value[4:0],
              $sformatf("%s: code %0d, expected %0d", what, code, crossing_value));
    endtask

    // Raise TRIM a given time after a falling edge (0 < delay <= one period) and follow the search
    // TRIM is registered on the next falling edge and the search starts one clock later. A TRIM
    // edge right on a falling edge may be registered one clock later instead, never lost.
    task automatic search_at_phase(input realtime delay, input int crossing_value);
        string      what;
        realtime    edge_time;
        int         start_edge;
        int         done_edge;
        logic [4:0] idle_code;
        logic       idle_done;
        what = $sformatf("TRIM %0.3f ns after a falling edge", delay);
        crossing = crossing_value;
        start_edge = 0;
        done_edge = 0;

        @(negedge clk);
        edge_time = $realtime;
        idle_code = code;
        idle_done = done;
        #(delay);
        start = 1'b1;

        // Sample 1 ns after each falling edge, counted from the time of the first one
        #(edge_time + 2 * HALF_PERIOD + 1 - $realtime);
        for (int edges = 1; edges <= 10 && done_edge == 0; edges++) begin
            check_known({what, ": outputs known"});
            if (start_edge == 0 && half == 1'b0) begin
                start_edge = edges;
                check(code == 5'b10000 && done == 1'b0, {what, ": start edge"});
            end else if (start_edge == 0) begin
                check(code == idle_code && half == 1'b1 && done == idle_done, {what, ": outputs held before the search"});
            end else if (edges < start_edge + 5) begin
                check(half == 1'b0 && done == 1'b0, {what, ": half low and done low while searching"});
            end else begin
                done_edge = edges;
            end
            if (edges == 3)
                start = 1'b0;
            #(2 * HALF_PERIOD);
        end

        if (delay < 2 * HALF_PERIOD)
            check(start_edge == 2, $sformatf("%s: search started on falling edge %0d, expected 2", what, start_edge));
        else
            check(start_edge == 2 || start_edge == 3,
                  $sformatf("%s: search started on falling edge %0d, expected 2 or 3", what, start_edge));
        check(done_edge == start_edge + 5,
              $sformatf("%s: done on falling edge %0d, expected %0d", what, done_edge, start_edge + 5));
        check(done == 1'b1 && half == 1'b1 && code == crossing_value[4:0],
              $sformatf("%s: done, half high and code %0d at the end", what, crossing_value));
    endtask

    // Assert reset a given time after a falling edge of a search, release it at another phase, then search again
    // A delay of one whole period puts the assertion or release right on a falling edge.
    task automatic reset_in_search(input int edges_into_search, input realtime assert_delay,
                                   input realtime release_delay, input int crossing_value);
        string what;
        what = $sformatf("reset %0.3f ns after falling edge %0d of a search, released %0.3f ns after a falling edge",
                         assert_delay, edges_into_search, release_delay);
        crossing = 31 - crossing_value;

        // Start a search and let it run
        @(negedge clk);
        #(HALF_PERIOD);
        start = 1'b1;
        repeat (edges_into_search) @(negedge clk);
        #(assert_delay);
        rst_n = 1'b0;
        #0.001;
        check_known({what, ": outputs known at once"});
        check_reset_state({what, ": reset state at once"});
        start = 1'b0;

        // Hold reset over two falling edges
        repeat (2) @(negedge clk);
        #(release_delay);
        check_reset_state({what, ": reset held over falling edges"});

        // Release, then wait out the synchroniser with TRIM low
        rst_n = 1'b1;
        for (int edges = 1; edges <= 4; edges++) begin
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
        #(HALF_PERIOD / 2);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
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

        // Move the TRIM edge through one period of TCLK
        $display("TRIM edge at every phase of TCLK");
        phase_cases = 0;
        for (int step = 1; step <= 16; step++) begin
            search_at_phase(step * 250.0, (step * 7 + 3) % 32);
            phase_cases++;
        end
        foreach (edge_delays[i]) begin
            search_at_phase(edge_delays[i], (i * 11 + 5) % 32);
            phase_cases++;
        end
        $display("%0d TRIM phases done, failures so far %0d", phase_cases, failures);

        // Interrupt a search at each of its falling edges
        $display("reset at every step of a search");
        for (int edges = 1; edges <= 7; edges++) begin
            reset_in_search(edges, reset_delays[edges % 5], reset_delays[(edges + 2) % 5], (edges * 9 + 4) % 32);
            reset_cases++;
        end
        $display("%0d resets during a search done, failures so far %0d", reset_cases, failures);

        // Report the counts and end normally, because signoff judges them as figures
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
