// Calibration and modulation logic of the PLL, clocked by the reference
//
// The register block sets the ratio and the enables, and the sequencer runs band search and slot
// trim with the pump off and vctl held, then releases hold and waits for lock. The modulator picks
// the slot, swap and pump code each period, with PPM and PR allowed only while locked and never
// after a failed trim. Reset is asserted asynchronously and released on the reference edge.

`timescale 1ns/1ps

module pll_logic (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       div,
    input  logic       wide,
    input  logic       q8,
    input  logic       q3,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    output logic [3:0] band,
    output logic [4:0] m,
    output logic [5:0] ta,
    output logic [5:0] tb,
    output logic       trim_a,
    output logic       trim_b,
    output logic [1:0] s,
    output logic       swap,
    output logic       ppm,
    output logic       pr,
    output logic [5:0] code,
    output logic       off,
    output logic       hold,
    output logic       locked,
    output logic       band_fail,
    output logic       trim_fail
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [5:0] ratio;
    logic       enable;
    logic       ppm_en;
    logic       pr_en;
    logic       force_band;
    logic       force_trim;
    logic [3:0] band_force;
    logic [5:0] trim_a_force;
    logic [5:0] trim_b_force;
    logic       restart;
    logic [5:0] lock_count;
    logic [3:0] state;
    logic       start;
    logic       calibrating;
    logic       tracking;
    logic       band_done;
    logic       trim_done;
    logic       lock_seen;
    logic [3:0] searched_band;
    logic [7:0] count;
    logic       search_fail;
    logic [5:0] trimmed_a;
    logic [5:0] trimmed_b;
    logic       trim_failed;
    logic       ppm_allow;
    logic       pr_allow;

    // reset release

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // registers
    regs u_regs (
        .clk          (ref_clk),
        .rst_n        (reset_n),
        .we           (we),
        .addr         (addr),
        .wdata        (wdata),
        .rdata        (rdata),
        .ratio        (ratio),
        .enable       (enable),
        .ppm_en       (ppm_en),
        .pr_en        (pr_en),
        .force_band   (force_band),
        .force_trim   (force_trim),
        .band_force   (band_force),
        .trim_a_force (trim_a_force),
        .trim_b_force (trim_b_force),
        .restart      (restart),
        .lock_count   (lock_count),
        .locked       (locked),
        .band_fail    (band_fail),
        .trim_fail    (trim_fail),
        .state        (state),
        .band         (band),
        .trim_a       (ta),
        .trim_b       (tb),
        .count        (count)
    );

    // sequencer
    sequencer u_sequencer (
        .clk         (ref_clk),
        .rst_n       (reset_n),
        .enable      (enable),
        .force_band  (force_band),
        .force_trim  (force_trim),
        .restart     (restart),
        .band_done   (band_done),
        .trim_done   (trim_done),
        .lock_seen   (lock_seen),
        .state       (state),
        .start       (start),
        .calibrating (calibrating),
        .tracking    (tracking),
        .off         (off),
        .hold        (hold),
        .locked      (locked)
    );

    // band search
    band_search u_band_search (
        .clk       (ref_clk),
        .rst_n     (reset_n),
        .div       (div),
        .start     (start),
        .run       (calibrating),
        .band      (searched_band),
        .count     (count),
        .band_fail (search_fail),
        .done      (band_done)
    );

    // slot trim
    slot_trim u_slot_trim (
        .clk       (ref_clk),
        .rst_n     (reset_n),
        .start     (start),
        .run       (calibrating),
        .q8        (q8),
        .q3        (q3),
        .ta        (trimmed_a),
        .tb        (trimmed_b),
        .trim_a    (trim_a),
        .trim_b    (trim_b),
        .trim_fail (trim_failed),
        .done      (trim_done)
    );

    // lock detector
    lock_detect u_lock_detect (
        .clk        (ref_clk),
        .rst_n      (reset_n),
        .run        (tracking),
        .wide       (wide),
        .lock_count (lock_count),
        .locked     (lock_seen)
    );

    // forced or calibrated settings
    assign band      = force_band ? band_force : searched_band;
    assign ta        = force_trim ? trim_a_force : trimmed_a;
    assign tb        = force_trim ? trim_b_force : trimmed_b;
    assign band_fail = search_fail && !force_band;
    assign trim_fail = trim_failed && !force_trim;
    assign m         = ratio[5:1];

    // modulator
    // Out of lock, and for good after a failed trim, the pump runs one pulse a period at code N.
    assign ppm_allow = locked && ppm_en && !trim_fail;
    assign pr_allow  = locked && pr_en && !trim_fail;

    modulator u_modulator (
        .ref_clk (ref_clk),
        .rst_n   (reset_n),
        .ppm_en  (ppm_allow),
        .pr_en   (pr_allow),
        .ratio   (ratio),
        .s       (s),
        .swap    (swap),
        .ppm     (ppm),
        .pr      (pr),
        .code    (code)
    );

endmodule
