// pll_logic for d_cosim, with one input and one output vector

`timescale 1ns/1ps

module cosim_top (
    input  logic [18:0] d_in,
    output logic [31:0] d_out
);

    logic [18:0] level;

    // adc_bridge sends x while an input sits between its thresholds, and Verilog takes 0-x-1 as
    // two rising edges. We read x as 0 to keep one edge a crossing.
    always_comb
        for (int i = 0; i < 19; i++)
            level[i] = (d_in[i] === 1'b1);

    logic [3:0] band;
    logic [5:0] ta;
    logic [5:0] tb;
    logic       trim_a;
    logic       trim_b;
    logic [1:0] s;
    logic       swap;
    logic       ppm;
    logic       pr;
    logic [5:0] code;
    logic       off;
    logic       hold;
    logic       locked;

    // The register read-back, M and the failure flags have no place in the 32-bit output vector.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [7:0] rdata;
    logic [4:0] m;
    logic       band_fail;
    logic       trim_fail;
    /* verilator lint_on UNUSEDSIGNAL */

    pll_logic u_logic (
        .ref_clk   (level[0]),
        .rst_n     (level[1]),
        .div       (level[2]),
        .wide      (level[3]),
        .q8        (level[4]),
        .q3        (level[5]),
        .we        (level[6]),
        .addr      (level[10:7]),
        .wdata     (level[18:11]),
        .rdata     (rdata),
        .band      (band),
        .m         (m),
        .ta        (ta),
        .tb        (tb),
        .trim_a    (trim_a),
        .trim_b    (trim_b),
        .s         (s),
        .swap      (swap),
        .ppm       (ppm),
        .pr        (pr),
        .code      (code),
        .off       (off),
        .hold      (hold),
        .locked    (locked),
        .band_fail (band_fail),
        .trim_fail (trim_fail)
    );

    // d_cosim drives 0 at the operating point and until the logic's first output, which would run
    // the pump from whatever state its registers took there. So off leaves inverted, 1 only while
    // the logic runs the pump, and the deck inverts it back.
    logic off_n;
    assign off_n = (off === 1'b0);

    // ngspice's Icarus bridge hangs with more than 32 output bits, so m, band_fail and trim_fail
    // stay inside. A bench drives M itself and reads the failures through the model.
    assign d_out = {locked, hold, off_n, code, pr, ppm, swap, s, trim_b, trim_a, tb, ta, band};

endmodule
