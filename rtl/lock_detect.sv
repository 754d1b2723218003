// Lock detector on the wide register of the slot block
//
// Out of lock we count reference periods in a row without wide and report lock on the period that
// makes lock_count of them (8 to 32, from the register block). A wide period restarts the count.
// Once locked, wide in 2 of the last 4 periods drops lock and the count starts again from zero.

`timescale 1ns/1ps

module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       wide,
    input  logic [5:0] lock_count,
    output logic       locked
);

    logic [4:0] clean;
    logic [4:0] clean_last;
    logic [2:0] history;
    logic [2:0] recent;

    assign clean_last = 5'(lock_count - 6'd1);

    // wide is registered on the falling edge of refq, three quarters of a period before the
    // reference edge that reads it, so it needs no synchroniser here.
    assign recent = 3'(history[0]) + 3'(history[1]) + 3'(history[2]) + 3'(wide);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clean   <= 5'd0;
            history <= 3'd0;
            locked  <= 1'b0;
        end else if (!run) begin
            clean   <= 5'd0;
            history <= 3'd0;
            locked  <= 1'b0;
        end else begin
            history <= {history[1:0], wide};

            // A count lowered below a run already under way locks on the next clean period,
            // so the comparison is at least, not equal.
            if (!locked) begin
                if (wide)
                    clean <= 5'd0;
                else if (clean >= clean_last)
                    locked <= 1'b1;
                else
                    clean <= clean + 5'd1;
            end else if (recent >= 3'd2) begin
                locked <= 1'b0;
                clean  <= 5'd0;
            end
        end
    end

endmodule
