// Modulator alone for d_cosim, with one input and one output vector
//
// | d_in | signal        | d_out | signal    |
// |------|---------------|-------|-----------|
// | 0    | ref           | 1:0   | s         |
// | 1    | rst_n         | 2     | swap      |
// | 2    | ppm_en        | 3     | ppm       |
// | 3    | pr_en         | 4     | pr        |
// | 8:4  | M = N/2, 8-16 | 10:5  | code      |

`timescale 1ns/1ps

module cosim_modulator (
    input  logic [8:0]  d_in,
    output logic [10:0] d_out
);

    logic [8:0] level;
    logic       ref_clk;
    logic       rst_n_async;
    logic [1:0] reset_sync;
    logic [1:0] s;
    logic       swap;
    logic       ppm;
    logic       pr;
    logic [5:0] code;

    // adc_bridge sends x while an input sits between its thresholds, and
    // Verilog takes 0-x-1 as two rising edges. We read x as 0 to keep one
    // edge a crossing.
    always_comb
        for (int i = 0; i < 9; i++)
            level[i] = (d_in[i] === 1'b1);

    assign ref_clk     = level[0];
    assign rst_n_async = level[1];

    // reset synchroniser
    always_ff @(posedge ref_clk or negedge rst_n_async) begin
        if (!rst_n_async)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    modulator u_modulator (
        .ref_clk (ref_clk),
        .rst_n   (reset_sync[1]),
        .ppm_en  (level[2]),
        .pr_en   (level[3]),
        .ratio   ({level[8:4], 1'b0}),
        .s       (s),
        .swap    (swap),
        .ppm     (ppm),
        .pr      (pr),
        .code    (code)
    );

    assign d_out = {code, pr, ppm, swap, s};

endmodule
