// Trim and fuse control

`timescale 1ns/1ps

module diotra_ctl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pok,
    input  logic       rdone,
    input  logic       trim,
    input  logic       pgm,
    input  logic       ret,
    input  logic       above,
    input  logic [5:0] fuse,
    output logic [4:0] code,
    output logic       half,
    output logic       done,
    output logic [5:0] pg,
    output logic       reti
);

    // Combined reset
    // Keep this a continuous assignment. The d_cosim shim sets every input to 0 at
    // the start without an event, so a reset pin fed straight from a port never sees
    // its falling edge, while a driven net does.
    logic clear_n;

    assign clear_n = rst_n & pok;

    // Reset synchroniser
    // The search and the walk share this one synchroniser, so they leave reset on the
    // same falling edge, the second after RST_N and pok are both high. RST_N or pok
    // clears both stages at once, and the release never meets a recovery window.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(negedge clk or negedge clear_n) begin
        if (!clear_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Input registers
    // TRIM, PGM and RET have no fixed phase to TCLK. Only these registers sample them,
    // so an edge inside the setup window is taken one clock late by all the logic
    // instead of being seen apart by two registers. They reset high, so an input held
    // high through reset is ignored, and RET is taken on the same edge as TRIM and PGM,
    // so a TRIM or PGM edge seen with RET high is lost. The first sample is taken on
    // the third falling edge after RST_N rises.
    logic trim_registered;
    logic pgm_registered;
    logic ret_registered;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trim_registered <= 1'b1;
            pgm_registered  <= 1'b1;
            ret_registered  <= 1'b1;
        end else begin
            trim_registered <= trim;
            pgm_registered  <= pgm;
            ret_registered  <= ret;
        end
    end

    // Binary search
    logic [4:0] search_code;
    logic       search_half;
    logic       search_start;
    logic       search_armed;

    trim_sar search (
        .clk(clk),
        .rst_n(reset_n),
        .start(search_start),
        .above(above),
        .code(search_code),
        .half(search_half),
        .done(done),
        .armed(search_armed)
    );

    // Search since reset
    logic searched;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            searched <= 1'b0;
        else if (!search_half)
            searched <= 1'b1;
    end

    // Code select
    // The select is made of gates only, because TCLK is stopped in the field and the
    // registers sit in reset. A search lowers HALF on its first clock, one clock before
    // it is recorded, so HALF ends the fused code at once. HALF is therefore high
    // whenever the fused code is applied.
    logic fused;

    assign fused = fuse[5] & rdone & !searched & search_half;
    assign code  = fused ? fuse[4:0] : search_code;
    assign half  = search_half;

    // Program walk
    // walk[0] is an idle clock in which a search that TRIM began together with the
    // request lowers DONE and cancels the walk. walk[k + 1] burns fuse k, bits 0 to 4
    // first and the valid bit last, so a walk cut short leaves the part unprogrammed.
    logic       pgm_previous;
    logic [6:0] walk;
    logic       walking;
    logic       request;

    assign walking = |walk;
    assign request = pgm_registered & !pgm_previous & !ret_registered & done & !walking;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pgm_previous <= 1'b1;
            walk         <= 7'b0000000;
            pg           <= 6'b000000;
        end else begin
            pgm_previous <= pgm_registered;

            // Arm on a rising edge of the PGM copy
            if (request) begin
                walk <= 7'b0000001;
                pg   <= 6'b000000;

            // Drop the walk if a search took DONE away
            end else if (walk[0] && !done) begin
                walk <= 7'b0000000;
                pg   <= 6'b000000;

            // Burn the next fuse that must read 1
            end else begin
                walk <= walk << 1;
                pg   <= walk[5:0] & {1'b1, code};
            end
        end
    end

    // TRIM lock
    // TRIM is held off the search from the request until its copy is taken low on an
    // edge with no walk running, so the code never moves under a walk and a TRIM edge
    // during one is dropped, not deferred. walked records that the walk ran while the
    // present copy was taken, because the copy lags the pin by one clock. The lock takes
    // the request, so no search can begin after the idle clock of the walk, while a TRIM
    // taken on the edge of the request still wins. A TRIM copy that is high with RET or
    // the lock keeps the lock until it falls, so neither a falling RET nor the end of a
    // walk starts a search.
    logic trim_locked;
    logic walked;

    assign search_start = trim_registered & !ret_registered & !trim_locked;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trim_locked <= 1'b0;
            walked      <= 1'b0;
        end else begin
            trim_locked <= request | walking | walked | (trim_registered & (ret_registered | trim_locked));
            walked      <= walking;
        end
    end

    // Retention out
    // RET reaches reti through gates only, so reti follows it with TCLK stopped and
    // the registers in reset. pok is gated in as well, so a brown-out ends retention
    // before the read path clears rdone. reti can glitch for a gate delay where one
    // hold-off term hands over to the next on a TCLK edge, which happens only with RET
    // high and TCLK running, on the tester. search_armed covers the clock before HALF
    // falls, so a RET rising in it does not reach reti just before the first trial.
    logic busy;

    assign busy = !search_half | search_armed | request | walking;
    assign reti = ret & pok & rdone & !busy;

endmodule
