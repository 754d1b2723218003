// Fibonacci LFSR, x^15 + x^14 + 1

`timescale 1ns/1ps

module lfsr15 #(
    parameter logic [14:0] SEED = 15'h4A5B
) (
    input  logic        clk,
    input  logic        rst_n,
    output logic [14:0] state
);

    logic feedback;

    assign feedback = state[14] ^ state[13];

    // A zero state never leaves zero on its own (after an upset, say), so it
    // reloads the seed instead of shifting.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= SEED;
        else if (state == '0)
            state <= SEED;
        else
            state <= {state[13:0], feedback};
    end

endmodule
