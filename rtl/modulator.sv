// Slot and swap selection for the pump, one decision a reference period.
//
// The LFSR steps once a period. We take two of its bits as the slot s and a
// third bit, Manchester coded over aligned pairs of periods, as the line swap,
// so each pair of periods uses line A for up once and line B for up once. The
// pump code comes from a fixed table: N with pulse repetition off, N/2 with it
// on. Every output is registered on the rising reference edge, and the pump
// retimes them from refq.

`timescale 1ns/1ps

module modulator (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       ppm_en,
    input  logic       pr_en,
    input  logic [5:0] ratio,
    output logic [1:0] s,
    output logic       swap,
    output logic       ppm,
    output logic       pr,
    output logic [5:0] code
);

    localparam int SLOT_HIGH = 11;
    localparam int SLOT_LOW  = 4;
    localparam int SWAP_TAP  = 0;

    logic [14:0] state;
    logic        second;
    logic        swap_bit;

    lfsr15 u_lfsr (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .state (state)
    );

    // pair phase and Manchester bit
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            second   <= 1'b0;
            swap_bit <= 1'b0;
        end else begin
            second <= !second;
            if (!second)
                swap_bit <= state[SWAP_TAP];
        end
    end

    // outputs to the pump
    // The code halves only together with pr, because with the repeat firing
    // off a halved code would deliver half the charge each period.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            s    <= 2'b00;
            swap <= 1'b0;
            ppm  <= 1'b0;
            pr   <= 1'b0;
            code <= 6'd0;
        end else begin
            s    <= ppm_en ? {state[SLOT_HIGH], state[SLOT_LOW]} : 2'b00;
            swap <= ppm_en && (second ? !swap_bit : state[SWAP_TAP]);
            ppm  <= ppm_en;
            pr   <= pr_en;
            code <= pr_en ? {1'b0, ratio[5:1]} : ratio;
        end
    end

endmodule
