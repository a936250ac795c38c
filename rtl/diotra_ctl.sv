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
    // This copies the one inside trim_sar. The two may release one clock apart, which
    // is harmless because no walk can start before the search has raised DONE.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(negedge clk or negedge clear_n) begin
        if (!clear_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Binary search
    logic [4:0] search_code;
    logic       search_half;
    logic       search_start;

    trim_sar search (
        .clk(clk),
        .rst_n(clear_n),
        .start(search_start),
        .above(above),
        .code(search_code),
        .half(search_half),
        .done(done)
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

    // Single copies of PGM and RET
    // They reset high like the TRIM copy, so a PGM held high through reset is ignored.
    // RET is taken on the same edge as PGM, so a PGM edge seen with RET high is lost.
    logic pgm_registered;
    logic ret_registered;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pgm_registered <= 1'b1;
            ret_registered <= 1'b1;
        end else begin
            pgm_registered <= pgm;
            ret_registered <= ret;
        end
    end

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
    // TRIM is held off the search from the request until it is seen low after the
    // walk, so the code never moves under a walk and a TRIM edge during one is dropped,
    // not deferred. The request itself gates TRIM, so that no search can begin after
    // the idle clock of the walk. RET gates TRIM ahead of the TRIM copy in trim_sar,
    // which samples both on the same edge, and TRIM seen with RET high locks it
    // until it falls, so a falling RET never starts a search.
    logic trim_locked;

    assign search_start = trim & !ret & !trim_locked & !request;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            trim_locked <= 1'b0;
        else
            trim_locked <= request | (trim & ret) | (trim_locked & (walking | trim));
    end

    // Search armed
    // The copy and its edge detector repeat those inside trim_sar, which lowers HALF
    // one clock after it takes TRIM. search_armed covers that clock, so a RET rising
    // in it does not reach reti just before the first trial.
    logic start_copy;
    logic search_armed;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_copy   <= 1'b1;
            search_armed <= 1'b0;
        end else begin
            start_copy   <= search_start;
            search_armed <= search_start & !start_copy;
        end
    end

    // Retention out
    // RET reaches reti through gates only, so reti follows it with TCLK stopped and
    // the registers in reset. pok is gated in as well, so a brown-out ends retention
    // before the read path clears rdone. reti can glitch for a gate delay where one
    // hold-off term hands over to the next on a TCLK edge, which happens only with RET
    // high and TCLK running, on the tester.
    logic busy;

    assign busy = !search_half | search_armed | request | walking;
    assign reti = ret & pok & rdone & !busy;

endmodule
