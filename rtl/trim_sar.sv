// Trim search logic

`timescale 1ns/1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       above,
    output logic [4:0] code,
    output logic       half,
    output logic       done
);

    // Run every register on the falling edge, so that the comparator decides on the
    // rising edge half a period after the code has moved.

    // Reset synchroniser
    // RST_N clears both stages at once and is released two falling edges later, so
    // its release never meets a setup or recovery window of the search registers.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Single copy of TRIM
    // TRIM has no fixed phase to TCLK. Only this register samples it, so a TRIM edge
    // inside its setup window delays the search by one clock instead of losing it.
    logic start_registered;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            start_registered <= 1'b1;
        else
            start_registered <= start;
    end

    // Search registers
    // The edge detector resets high like the TRIM copy, so a search starts only after
    // TRIM has been seen low. The first sample is taken on the third falling edge
    // after RST_N rises, and a TRIM edge before it is ignored.
    logic       start_previous;
    logic [4:0] trial;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_previous <= 1'b1;
            trial          <= 5'b00000;
            code           <= 5'b10000;
            half           <= 1'b1;
            done           <= 1'b0;
        end else begin
            start_previous <= start_registered;

            // Begin on a rising edge of the TRIM copy, with bit 4 under trial
            if (start_registered && !start_previous) begin
                trial <= 5'b10000;
                code  <= 5'b10000;
                half  <= 1'b0;
                done  <= 1'b0;

            // Keep or clear the trial bit, then try the next lower one
            end else if (trial != 5'b00000) begin
                code  <= (above ? code : (code & ~trial)) | (trial >> 1);
                trial <= trial >> 1;
                if (trial == 5'b00001) begin
                    half <= 1'b1;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
