// Trim search logic

`timescale 1ns/1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       above,
    output logic [4:0] code,
    output logic       half,
    output logic       done,
    output logic       armed
);

    // Run every register on the falling edge, so that the comparator decides on the
    // rising edge half a period after the code has moved.

    // rst_n and start reach the registers here without being sampled again, so they must
    // change just after a falling edge, except that rst_n may fall at any time.
    // diotra_ctl drives them from its reset synchroniser and its input registers.

    // Search registers
    // The edge detector resets high, so a search starts only after start has been seen
    // low. armed marks the clock before a search lowers HALF.
    logic       start_previous;
    logic [4:0] trial;

    assign armed = start & !start_previous;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_previous <= 1'b1;
            trial          <= 5'b00000;
            code           <= 5'b10000;
            half           <= 1'b1;
            done           <= 1'b0;
        end else begin
            start_previous <= start;

            // Begin on a rising edge of start, with bit 4 under trial
            if (armed) begin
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
