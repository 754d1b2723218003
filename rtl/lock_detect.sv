// Lock detector on the wide register of the slot block

`timescale 1ns/1ps

module lock_detect (
    input  logic clk,
    input  logic rst_n,
    input  logic run,
    input  logic wide,
    output logic locked
);

    localparam logic [4:0] CLEAN_LAST = 5'd31;

    logic [4:0] clean;
    logic [2:0] history;
    logic [2:0] recent;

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

            if (!locked) begin
                if (wide)
                    clean <= 5'd0;
                else if (clean == CLEAN_LAST)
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
