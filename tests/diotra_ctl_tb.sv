// Trim and fuse control testbench

`timescale 1ns/1ps

module diotra_ctl_tb;

    localparam real HALF_PERIOD = 2000.0;

    logic       clk = 1'b1;
    logic       clock_running = 1'b0;
    logic       rst_n;
    logic       pok;
    logic       rdone = 1'b0;
    logic       trim = 1'b0;
    logic       pgm = 1'b0;
    logic       ret = 1'b0;
    logic       above = 1'b0;
    logic [5:0] fuse = 6'b110101;
    logic [4:0] code;
    logic       half;
    logic       done;
    logic [5:0] pg;
    logic       reti;

    int crossing = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int valid_burns = 0;
    int pulses = 0;

    // Fuse words read in reset, and codes searched and programmed
    logic [5:0] reset_fuses[] = '{6'b100000, 6'b111111, 6'b101001, 6'b110110};
    logic [4:0] walk_codes[] = '{5'b00000, 5'b10110, 5'b11111, 5'b01001, 5'b00001, 5'b10000};

    // Falling edges of a search and of a walk after which RET rises
    int search_ret_edges[] = '{1, 2, 6};
    int walk_ret_edges[] = '{1, 2, 5};

    // TRIM delays after a falling edge around both clock edges (ns)
    // The whole period puts TRIM right on the next falling edge.
    realtime edge_delays[] = '{0.001, 1.0, 10.0, 1990.0, 1999.0, 1999.999, 2001.0, 2010.0,
                                3990.0, 3999.0, 3999.999, 4000.0};

    // Reset assertion and release delays after a falling edge (ns)
    realtime reset_delays[] = '{0.001, 1000.0, 2000.0, 3999.999, 4000.0};

    diotra_ctl dut (
        .clk(clk),
        .rst_n(rst_n),
        .pok(pok),
        .rdone(rdone),
        .trim(trim),
        .pgm(pgm),
        .ret(ret),
        .above(above),
        .fuse(fuse),
        .code(code),
        .half(half),
        .done(done),
        .pg(pg),
        .reti(reti)
    );

    // Run TCLK only once the test starts it, as in the field where it is stopped
    always begin
        #(HALF_PERIOD);
        if (clock_running)
            clk = ~clk;
    end

    // Stop a testbench that hangs
    initial begin
        #(20_000_000);
        $display("FAIL %0t: testbench timed out", $realtime);
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $fatal(1, "diotra_ctl testbench timed out");
    end

    // Decide on the rising edge like the comparator
    always @(posedge clk) above <= (code <= crossing);

    // Count program pulses and insist on one program line at a time
    logic [5:0] pg_before = 6'b000000;

    always @(pg) begin
        if ($countones(pg) > 1) begin
            failures++;
            $display("FAIL %0t: more than one program line high (pg=%b)", $realtime, pg);
        end
        if (^pg !== 1'bx) begin
            pulses += $countones(pg & ~pg_before);
            if (pg[5] && !pg_before[5])
                valid_burns++;
        end
        pg_before = pg;
    end

    function automatic logic [4:0] fused_or_reset_code();
        return (fuse[5] && rdone) ? fuse[4:0] : 5'b10000;
    endfunction

    // Program lines expected 1 ns after falling edge n of a walk whose PGM rose before edge 1
    // Edge 1 registers PGM, edge 2 arms the walk, edges 3 to 7 burn bits 0 to 4 and edge 8 the valid bit.
    function automatic logic [5:0] walk_lines(input logic [4:0] value, input int edge_number);
        if (edge_number >= 3 && edge_number <= 7)
            return value[edge_number - 3] ? 6'b000001 << (edge_number - 3) : 6'b000000;
        else if (edge_number == 8)
            return 6'b100000;
        else
            return 6'b000000;
    endfunction

    task automatic report_outputs(input string kind, input string what);
        $display("FAIL %0t: %s%s (code=%b half=%b done=%b pg=%b reti=%b)", $realtime, what, kind, code, half, done, pg, reti);
    endtask

    task automatic check(input logic condition, input string what);
        if (^{code, half, done, pg, reti} === 1'bx) begin
            failures++;
            report_outputs(", outputs unknown", what);
        end else if (condition !== 1'b1) begin
            failures++;
            report_outputs("", what);
        end
    endtask

    task automatic check_known(input string what);
        if (^{code, half, done, pg, reti} === 1'bx) begin
            unknown_outputs++;
            report_outputs(", outputs unknown", what);
        end
    endtask

    task automatic check_reset_state(input string what);
        check_known(what);
        check(code == fused_or_reset_code() && half == 1'b1 && done == 1'b0 && pg == 6'b000000, what);
    endtask

    task automatic check_reti(input logic expected, input string what);
        check_known(what);
        check(reti == expected, $sformatf("%s: reti %b expected", what, expected));
    endtask

    // Watch falling edges with the search and the walk idle and reti at a fixed level
    task automatic hold_retention(input int edges, input logic [4:0] value, input logic reti_value, input string what);
        int pulses_before;
        pulses_before = pulses;
        for (int k = 1; k <= edges; k++) begin
            @(negedge clk);
            #1;
            check_known(what);
            check(pg == 6'b000000 && code == value && half == 1'b1 && done == 1'b1 && reti == reti_value,
                  $sformatf("%s: idle with reti %b on falling edge %0d", what, reti_value, k));
        end
        check(pulses == pulses_before, {what, ": no program pulse"});
    endtask

    // Raise RET a quarter period after falling edge ret_edge of a search or walk that ends
    // on falling edge last_edge, and check that reti stays low until that edge and then follows RET.
    // Edge 1 is the first falling edge after the next rising edge, as in search and burn.
    task automatic watch_reti(input int ret_edge, input int last_edge, input string what);
        @(posedge clk);
        repeat (ret_edge) @(negedge clk);
        #(HALF_PERIOD / 2);
        ret = 1'b1;
        #1;
        check_reti(1'b0, $sformatf("%s: RET rises after edge %0d", what, ret_edge));
        for (int edges = ret_edge + 1; edges <= last_edge; edges++) begin
            @(negedge clk);
            #1;
            check_reti(edges == last_edge, $sformatf("%s: edge %0d", what, edges));
        end
    endtask

    // Pulse RST_N between clock edges and wait out the synchroniser
    task automatic reset_pulse(input string what);
        @(posedge clk);
        #(HALF_PERIOD / 2);
        rst_n = 1'b0;
        #1;
        check_reset_state({what, ": in reset"});
        repeat (2) @(negedge clk);
        #(HALF_PERIOD);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        #1;
        check_reset_state({what, ": idle after release"});
    endtask

    // Pulse TRIM and follow the search until DONE
    task automatic search(input int crossing_value, input string what);
        int edges;
        crossing = crossing_value;
        edges = 0;
        @(posedge clk);
        trim = 1'b1;
        for (int k = 0; k < 12 && !(edges > 1 && done); k++) begin
            @(negedge clk);
            #1;
            edges++;
            if (edges == 2)
                check(code == 5'b10000 && half == 1'b0 && done == 1'b0 && pg == 6'b000000,
                      {what, ": search starts from 10000 with HALF low"});
            else if (edges > 2 && edges < 7)
                check(half == 1'b0 && done == 1'b0 && pg == 6'b000000, {what, ": searching"});
            @(posedge clk);
            if (edges >= 2)
                trim = 1'b0;
        end
        check(edges == 7, $sformatf("%s: DONE after %0d falling edges, expected 7", what, edges));
        check(done == 1'b1 && half == 1'b1 && code == crossing_value[4:0],
              $sformatf("%s: DONE, HALF and code %05b at the end", what, crossing_value[4:0]));
    endtask

    // Raise PGM, hold it for hold_edges falling edges and check every program line for 12 edges
    // With trim_edge above 0, TRIM rises half a period after that falling edge and stays high.
    task automatic burn(input logic [4:0] value, input int hold_edges, input int trim_edge, input string what);
        int burns_before;
        int pulses_before;
        burns_before = valid_burns;
        pulses_before = pulses;
        @(posedge clk);
        pgm = 1'b1;
        for (int edges = 1; edges <= 12; edges++) begin
            @(negedge clk);
            #1;
            check(pg == walk_lines(value, edges) && code == value && half == 1'b1 && done == 1'b1,
                  $sformatf("%s: edge %0d of the walk, expected pg=%b", what, edges, walk_lines(value, edges)));
            @(posedge clk);
            if (edges == hold_edges)
                pgm = 1'b0;
            if (edges == trim_edge)
                trim = 1'b1;
        end
        check(valid_burns == burns_before + 1, {what, ": one valid bit burnt"});
        check(pulses - pulses_before == $countones(value) + 1,
              $sformatf("%s: %0d program pulses, expected %0d", what, pulses - pulses_before, $countones(value) + 1));
    endtask

    // Watch a number of falling edges for any program pulse or a change of the outputs
    task automatic hold_still(input int edges, input logic [4:0] value, input logic done_value, input string what);
        int pulses_before;
        pulses_before = pulses;
        for (int k = 1; k <= edges; k++) begin
            @(negedge clk);
            #1;
            check(pg == 6'b000000 && code == value && done == done_value,
                  $sformatf("%s: quiet on falling edge %0d", what, k));
        end
        check(pulses == pulses_before, {what, ": no program pulse"});
    endtask

    // Cut a walk by pok or RST_N half a period after one of its falling edges
    task automatic cut_walk(input logic by_pok, input int cut_edge, input int crossing_value);
        string what;
        int    burns_before;
        int    pulses_before;
        logic [4:0] value;
        value = crossing_value[4:0];
        what = $sformatf("%s low after edge %0d of a walk of %05b", by_pok ? "pok" : "RST_N", cut_edge, value);

        search(crossing_value, {what, ": search"});
        burns_before = valid_burns;
        pulses_before = pulses;
        @(posedge clk);
        pgm = 1'b1;
        repeat (cut_edge) @(negedge clk);
        #(HALF_PERIOD / 2);
        if (by_pok)
            pok = 1'b0;
        else
            rst_n = 1'b0;
        #0.001;
        check_reset_state({what, ": program lines low at once"});
        pgm = 1'b0;

        // Hold reset over two falling edges, then release and stay idle
        repeat (2) @(negedge clk);
        #1;
        check_reset_state({what, ": reset held"});
        pok = 1'b1;
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        #1;
        check_reset_state({what, ": idle after release"});
        if (cut_edge < 8)
            check(valid_burns == burns_before, {what, ": valid bit never burnt"});
        check(pulses - pulses_before <= $countones(value) + (cut_edge >= 8),
              $sformatf("%s: %0d program pulses before the cut", what, pulses - pulses_before));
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
        trim = 1'b1;

        // Sample 1 ns after each falling edge, counted from the time of the first one
        #(edge_time + 2 * HALF_PERIOD + 1 - $realtime);
        for (int edges = 1; edges <= 10 && done_edge == 0; edges++) begin
            check_known({what, ": outputs known"});
            if (start_edge == 0 && half == 1'b0) begin
                start_edge = edges;
                check(code == 5'b10000 && done == 1'b0 && pg == 6'b000000, {what, ": start edge"});
            end else if (start_edge == 0) begin
                check(code == idle_code && half == 1'b1 && done == idle_done && pg == 6'b000000,
                      {what, ": outputs held before the search"});
            end else if (edges < start_edge + 5) begin
                check(half == 1'b0 && done == 1'b0 && pg == 6'b000000, {what, ": half low and done low while searching"});
            end else begin
                done_edge = edges;
            end
            if (edges == 3)
                trim = 1'b0;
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

    // Assert RST_N or pok a given time after a falling edge of a search, release it at another phase, then search again
    // A delay of one whole period puts the assertion or release right on a falling edge.
    task automatic reset_in_search(input logic by_pok, input int edges_into_search, input realtime assert_delay,
                                   input realtime release_delay, input int crossing_value);
        string what;
        what = $sformatf("%s low %0.3f ns after falling edge %0d of a search, released %0.3f ns after a falling edge",
                         by_pok ? "pok" : "RST_N", assert_delay, edges_into_search, release_delay);
        crossing = 31 - crossing_value;

        // Start a search and let it run
        @(negedge clk);
        #(HALF_PERIOD);
        trim = 1'b1;
        repeat (edges_into_search) @(negedge clk);
        #(assert_delay);
        if (by_pok)
            pok = 1'b0;
        else
            rst_n = 1'b0;
        #0.001;
        check_reset_state({what, ": reset state at once"});
        trim = 1'b0;

        // Hold reset over two falling edges
        repeat (2) @(negedge clk);
        #(release_delay);
        check_reset_state({what, ": reset held over falling edges"});

        // Release, then wait out the synchroniser with TRIM low
        pok = 1'b1;
        rst_n = 1'b1;
        for (int edges = 1; edges <= 4; edges++) begin
            @(negedge clk);
            #1;
            check_reset_state($sformatf("%s: idle on falling edge %0d after release", what, edges));
        end

        search(crossing_value, {what, ": full search after reset"});
    endtask

    // Release RST_N or pok a given time after a falling edge and check that the search and the walk leave reset together
    // Both blocks must see the release on the same falling edge, the second after it, or the first or second
    // for a release right on an edge. The first that the input registers take is the next one, so a TRIM
    // raised after it starts a search two falling edges later.
    task automatic leave_reset(input logic by_pok, input realtime release_delay, input int crossing_value);
        string   what;
        int      search_edge;
        int      walk_edge;
        what = $sformatf("%s released %0.3f ns after a falling edge", by_pok ? "pok" : "RST_N", release_delay);
        crossing = crossing_value;
        search_edge = 0;
        walk_edge = 0;

        // Assert between clock edges and check that both blocks are held at once
        @(posedge clk);
        #(HALF_PERIOD / 2);
        if (by_pok)
            pok = 1'b0;
        else
            rst_n = 1'b0;
        #0.001;
        check_reset_state({what, ": in reset"});
        check(dut.search.rst_n === 1'b0 && dut.reset_n === 1'b0, {what, ": search and walk held at once"});

        // Hold reset over two falling edges, then release
        repeat (2) @(negedge clk);
        #(release_delay);
        pok = 1'b1;
        rst_n = 1'b1;

        // Find the falling edge on which each block leaves reset
        for (int edges = 1; edges <= 3 && walk_edge == 0; edges++) begin
            @(negedge clk);
            #1;
            check_reset_state($sformatf("%s: idle on falling edge %0d after release", what, edges));
            if (search_edge == 0 && dut.search.rst_n === 1'b1)
                search_edge = edges;
            if (walk_edge == 0 && dut.reset_n === 1'b1)
                walk_edge = edges;
        end
        if (release_delay < 2 * HALF_PERIOD)
            check(walk_edge == 2, $sformatf("%s: walk left reset on falling edge %0d, expected 2", what, walk_edge));
        else
            check(walk_edge == 1 || walk_edge == 2,
                  $sformatf("%s: walk left reset on falling edge %0d, expected 1 or 2", what, walk_edge));
        check(search_edge == walk_edge,
              $sformatf("%s: search left reset on falling edge %0d, the walk on %0d", what, search_edge, walk_edge));

        // Raise TRIM after the first falling edge that the TRIM register takes
        @(negedge clk);
        #1;
        check_reset_state({what, ": idle on the first edge out of reset"});
        #(HALF_PERIOD - 1);
        trim = 1'b1;
        @(negedge clk);
        #1;
        check(code == fused_or_reset_code() && half == 1'b1 && done == 1'b0, {what, ": TRIM registered"});
        @(negedge clk);
        #1;
        check(code == 5'b10000 && half == 1'b0 && done == 1'b0 && pg == 6'b000000,
              {what, ": search starts two falling edges after TRIM rose"});
        #(HALF_PERIOD);
        trim = 1'b0;
        repeat (5) @(negedge clk);
        #1;
        check(done == 1'b1 && half == 1'b1 && code == crossing_value[4:0],
              $sformatf("%s: done, half high and code %05b at the end", what, crossing_value[4:0]));
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("diotra_ctl testbench");

        // Hold pok low from time zero with TCLK stopped
        // Both resets are driven here rather than by initialisers, which Icarus applies
        // before the registers wait on their reset, leaving them unknown.
        $display("reset from time zero with TCLK stopped");
        rst_n = 1'b0;
        pok = 1'b0;
        #1;
        check_reset_state("reset from time zero, read not done");
        rdone = 1'b1;
        #1;
        check_reset_state("fused code in reset");
        check(code == 5'b10101, "fused code 10101 applied in reset");
        fuse = 6'b011111;
        #1;
        check_reset_state("valid bit low in reset");
        check(code == 5'b10000, "code 10000 with the valid bit low");
        foreach (reset_fuses[i]) begin
            fuse = reset_fuses[i];
            #1;
            check_reset_state($sformatf("fused code %05b in reset", fuse[4:0]));
        end

        // Release both resets with TCLK still stopped, as in the field
        $display("field: resets released, TCLK stopped");
        fuse = 6'b101101;
        pok = 1'b1;
        #1000;
        rst_n = 1'b1;
        #10000;
        check_reset_state("field with TCLK stopped");
        check(code == 5'b01101, "field applies the fused code 01101");

        // Follow RET with TCLK stopped and the registers in reset
        $display("retention with TCLK stopped, registers in reset");
        ret = 1'b1;
        #1;
        check_reti(1'b1, "RET rises in the field");
        ret = 1'b0;
        #1;
        check_reti(1'b0, "RET falls in the field");
        ret = 1'b1;
        #1;
        check_reti(1'b1, "RET rises again in the field");

        // Brown out with RET high, pok first and rdone after it as the read path clears it
        pok = 1'b0;
        #1;
        check_reti(1'b0, "pok falls with RET high");
        rdone = 1'b0;
        #1000;
        pok = 1'b1;
        #1000;
        check_reti(1'b0, "RET high before the read ends");
        check_reset_state("RET high before the read ends");
        rdone = 1'b1;
        #1;
        check_reti(1'b1, "read ends with RET high");
        check_reset_state("read ends with RET high");
        check(code == 5'b01101, "fused code 01101 kept through retention");
        ret = 1'b0;
        #1;
        check_reti(1'b0, "RET falls after the brown-out");

        // Start TCLK and leave reset through the synchroniser
        $display("TCLK started");
        clock_running = 1'b1;
        repeat (4) @(negedge clk);
        #1;
        check_reset_state("idle after TCLK started");

        // Select before any search
        $display("code select before a search");
        rdone = 1'b0;
        #1;
        check(code == 5'b10000 && half == 1'b1, "read not done: 10000");
        rdone = 1'b1;
        fuse = 6'b001101;
        #1;
        check(code == 5'b10000 && half == 1'b1, "valid bit low: 10000");
        fuse = 6'b110110;
        #1;
        check(code == 5'b10110 && half == 1'b1, "valid bit high and read done: fused code 10110 with HALF");
        repeat (3) @(negedge clk);
        #1;
        check(code == 5'b10110 && half == 1'b1 && done == 1'b0, "fused code held over falling edges");

        // PGM before DONE does nothing
        $display("PGM before DONE");
        @(posedge clk);
        pgm = 1'b1;
        repeat (2) @(negedge clk);
        @(posedge clk);
        pgm = 1'b0;
        hold_still(10, 5'b10110, 1'b0, "PGM pulse before DONE");

        // PGM held high through the search and after DONE
        $display("PGM held high through DONE");
        @(posedge clk);
        pgm = 1'b1;
        repeat (3) @(negedge clk);
        search(9, "search with PGM high");
        check(code == 5'b01001, "search code replaces the fused code");
        hold_still(12, 5'b01001, 1'b1, "PGM still high after DONE");
        fuse = 6'b100011;
        rdone = 1'b0;
        #1;
        check(code == 5'b01001 && half == 1'b1, "fuses and read ignored after a search");
        rdone = 1'b1;
        #1;
        check(code == 5'b01001 && half == 1'b1, "fused code not applied after a search");
        @(posedge clk);
        pgm = 1'b0;
        hold_still(3, 5'b01001, 1'b1, "PGM fell");

        // Walk in order for several codes
        $display("program walks");
        burn(5'b01001, 2, 0, "walk of 01001");
        foreach (walk_codes[i]) begin
            search(walk_codes[i], $sformatf("search for %05b", walk_codes[i]));
            burn(walk_codes[i], 2, 0, $sformatf("walk of %05b", walk_codes[i]));
        end
        $display("walks done, failures so far %0d", failures);

        // PGM held high gives one walk
        $display("PGM held high");
        search(22, "search before a long PGM");
        burn(5'b10110, 100, 0, "walk with PGM held high");
        hold_still(10, 5'b10110, 1'b1, "no second walk with PGM high");
        @(posedge clk);
        pgm = 1'b0;
        hold_still(2, 5'b10110, 1'b1, "PGM fell after a long walk");
        burn(5'b10110, 1, 0, "second walk after PGM fell");

        // PGM pulsed again during a walk does not restart it
        $display("PGM pulsed during a walk");
        search(19, "search before a second PGM pulse");
        fork
            burn(5'b10011, 2, 0, "walk with a second PGM pulse");
            begin
                repeat (4) @(negedge clk);
                #(HALF_PERIOD);
                pgm = 1'b1;
                repeat (2) @(negedge clk);
                #(HALF_PERIOD);
                pgm = 1'b0;
            end
        join
        hold_still(4, 5'b10011, 1'b1, "no walk after a second PGM pulse");

        // PGM held high through reset
        $display("PGM high through reset");
        @(posedge clk);
        pgm = 1'b1;
        reset_pulse("reset with PGM high");
        check(code == 5'b00011, "fused code applied again after reset");
        search(27, "search after reset with PGM high");
        hold_still(12, 5'b11011, 1'b1, "no walk while PGM stayed high through reset");
        @(posedge clk);
        pgm = 1'b0;
        repeat (2) @(negedge clk);
        burn(5'b11011, 2, 0, "walk after PGM fell and rose");

        // Cut walks by pok and by RST_N
        $display("pok and RST_N during a walk");
        for (int cut_edge = 2; cut_edge <= 8; cut_edge++)
            cut_walk(1'b1, cut_edge, 31 - cut_edge);
        for (int cut_edge = 2; cut_edge <= 8; cut_edge += 3)
            cut_walk(1'b0, cut_edge, 17 + cut_edge);
        $display("cut walks done, failures so far %0d", failures);

        // TRIM during a walk is dropped, and a search needs TRIM to fall first
        $display("TRIM during a walk");
        search(13, "search before TRIM in a walk");
        burn(5'b01101, 2, 4, "walk with TRIM raised after edge 4");
        hold_still(10, 5'b01101, 1'b1, "TRIM held high after the walk");
        @(posedge clk);
        trim = 1'b0;
        repeat (2) @(negedge clk);
        search(6, "search after TRIM fell");

        // PGM one clock ahead of TRIM: the walk runs and TRIM is dropped
        $display("PGM and TRIM close together");
        burn(5'b00110, 3, 1, "walk with TRIM one clock after PGM");
        hold_still(4, 5'b00110, 1'b1, "TRIM held after an early PGM");
        @(posedge clk);
        trim = 1'b0;
        repeat (2) @(negedge clk);

        // TRIM with PGM or ahead of it: the search runs and PGM is dropped
        for (int lead = 0; lead <= 1; lead++) begin
            int pulses_before;
            string what;
            what = lead ? "TRIM one clock before PGM" : "TRIM and PGM together";
            pulses_before = pulses;
            crossing = 20 + lead;
            @(posedge clk);
            trim = 1'b1;
            if (lead)
                @(posedge clk);
            pgm = 1'b1;
            repeat (4) @(negedge clk);
            @(posedge clk);
            trim = 1'b0;
            pgm = 1'b0;
            repeat (8) @(negedge clk);
            #1;
            check(done == 1'b1 && half == 1'b1 && code == crossing[4:0], {what, ": search ran to DONE"});
            check(pulses == pulses_before, {what, ": no program pulse"});
        end

        // RET high at a TRIM edge drops the edge, also once RET falls
        $display("TRIM with RET high");
        @(posedge clk);
        ret = 1'b1;
        #1;
        check_reti(1'b1, "RET rises after DONE");
        @(posedge clk);
        trim = 1'b1;
        hold_retention(10, 5'b10101, 1'b1, "TRIM with RET high");
        @(posedge clk);
        ret = 1'b0;
        hold_retention(10, 5'b10101, 1'b0, "RET fell with TRIM high");
        @(posedge clk);
        trim = 1'b0;
        repeat (2) @(negedge clk);
        search(11, "search after TRIM fell");

        // RET high at a PGM edge drops the edge, also once RET falls
        $display("PGM with RET high");
        @(posedge clk);
        ret = 1'b1;
        @(posedge clk);
        pgm = 1'b1;
        hold_retention(12, 5'b01011, 1'b1, "PGM with RET high");
        @(posedge clk);
        ret = 1'b0;
        hold_retention(12, 5'b01011, 1'b0, "RET fell with PGM high");
        @(posedge clk);
        pgm = 1'b0;
        repeat (2) @(negedge clk);
        burn(5'b01011, 2, 0, "walk after PGM fell");

        // RET rising in the armed clock, the first trial and the last one
        // The search ends on its seventh falling edge.
        $display("RET rising during a search");
        foreach (search_ret_edges[i]) begin
            int ret_edge;
            string what;
            ret_edge = search_ret_edges[i];
            what = $sformatf("search of %0d with RET rising after edge %0d", 25 - ret_edge, ret_edge);
            fork
                search(25 - ret_edge, what);
                watch_reti(ret_edge, 7, what);
            join
            @(posedge clk);
            ret = 1'b0;
            #1;
            check_reti(1'b0, {what, ": RET falls"});
        end

        // RET pulse during a search with TRIM held high, which must not restart it
        $display("RET pulse during a search with TRIM high");
        crossing = 4;
        @(posedge clk);
        trim = 1'b1;
        for (int edges = 1; edges <= 7; edges++) begin
            @(negedge clk);
            #1;
            if (edges < 7)
                check_reti(1'b0, $sformatf("RET pulse in a search: reti low on edge %0d", edges));
            #(HALF_PERIOD / 2);
            if (edges == 3)
                ret = 1'b1;
            if (edges == 5)
                ret = 1'b0;
        end
        check(done == 1'b1 && half == 1'b1 && code == 5'b00100, "RET pulse in a search: code 00100 at DONE");
        hold_still(6, 5'b00100, 1'b1, "RET pulse in a search: no second search");
        check(half == 1'b1, "RET pulse in a search: HALF high");
        @(posedge clk);
        trim = 1'b0;
        repeat (2) @(negedge clk);

        // RET rising in the request clock, the idle clock and a burn
        // The walk ends on its ninth falling edge.
        $display("RET rising during a walk");
        foreach (walk_ret_edges[i]) begin
            int ret_edge;
            string what;
            ret_edge = walk_ret_edges[i];
            what = $sformatf("walk of 00100 with RET rising after edge %0d", ret_edge);
            fork
                burn(5'b00100, 2, 0, what);
                watch_reti(ret_edge, 9, what);
            join
            @(posedge clk);
            ret = 1'b0;
            #1;
            check_reti(1'b0, {what, ": RET falls"});
        end

        // Move the TRIM edge through one period of TCLK
        $display("TRIM edge at every phase of TCLK");
        for (int step = 1; step <= 16; step++)
            search_at_phase(step * 250.0, (step * 7 + 3) % 32);
        foreach (edge_delays[i])
            search_at_phase(edge_delays[i], (i * 11 + 5) % 32);
        $display("%0d TRIM phases done, failures so far %0d", 16 + edge_delays.size(), failures);

        // Interrupt a search at each of its falling edges, by RST_N and by pok in turn
        $display("reset at every step of a search");
        for (int edges = 1; edges <= 7; edges++)
            reset_in_search(edges % 2, edges, reset_delays[edges % 5], reset_delays[(edges + 2) % 5], (edges * 9 + 4) % 32);
        $display("resets during a search done, failures so far %0d", failures);

        // Leave reset at every phase of TCLK, by RST_N and by pok
        $display("search and walk leave reset together");
        foreach (reset_delays[i]) begin
            leave_reset(1'b0, reset_delays[i], (i * 5 + 7) % 32);
            leave_reset(1'b1, reset_delays[i], (i * 13 + 2) % 32);
        end
        $display("releases done, failures so far %0d", failures);

        // Follow RET with TCLK stopped and the registers out of reset
        $display("retention with TCLK stopped after a search");
        clock_running = 1'b0;
        #10000;
        ret = 1'b1;
        #1;
        check_reti(1'b1, "RET rises with TCLK stopped");
        ret = 1'b0;
        #1;
        check_reti(1'b0, "RET falls with TCLK stopped");
        ret = 1'b1;
        #1;
        check_reti(1'b1, "RET rises again with TCLK stopped");

        // End in reset with the clock stopped
        $display("reset with TCLK stopped");
        pok = 1'b0;
        #1;
        check_reset_state("pok low at the end");
        check_reti(1'b0, "pok falls with RET high and TCLK stopped");
        fuse = 6'b111001;
        #1;
        check_reset_state("fused code at the end");

        // Report the counts and end normally, because signoff judges them as figures
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
