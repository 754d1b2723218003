// Successive-approximation trim of slot lines A and B
//
// The line under trim takes ref, and the sampler reads its tap 8 and tap 3 when the next reference
// edge reaches the line's tap 0, so the entry into the line drops out of the comparison.
// We decide one bit of the code every 4 periods, MSB first, on ta and then on tb, and look at each
// line once more at its final code. The trim fails when a line ends on a rail code with the sampler
// still pointing past it, or when tap 3 says the line is too long at its final code.

`timescale 1ns/1ps

module slot_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       run,
    input  logic       q8,
    input  logic       q3,
    output logic [5:0] ta,
    output logic [5:0] tb,
    output logic       trim_a,
    output logic       trim_b,
    output logic       trim_fail,
    output logic       done
);

    localparam logic [1:0] STEP_LAST = 2'd3;

    logic       line_b;
    logic       checking;
    logic [2:0] bit_index;
    logic [1:0] timer;
    logic [5:0] code;
    logic [5:0] bit_mask;
    logic [5:0] settled;
    logic       too_long;
    logic       line_fails;

    // q8 and q3 come from the sampler's own flip-flops, clocked by the line's tap 0 about 2 ns
    // after ref, and have had most of a period to resolve, so we read them without another stage.
    assign too_long = !q8 || q3;

    // A larger code means more current and a shorter line, so a line that is too long keeps its bit.
    assign code     = line_b ? tb : ta;
    assign bit_mask = 6'd1 << bit_index;
    assign settled  = too_long ? code : code & ~bit_mask;

    assign line_fails = q3
                     || (code == 6'd63 && too_long)
                     || (code == 6'd0 && !too_long);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ta        <= 6'd32;
            tb        <= 6'd32;
            trim_a    <= 1'b0;
            trim_b    <= 1'b0;
            line_b    <= 1'b0;
            checking  <= 1'b0;
            bit_index <= 3'd5;
            timer     <= 2'd0;
            trim_fail <= 1'b0;
            done      <= 1'b0;
        end else if (start) begin
            ta        <= 6'd32;
            trim_a    <= 1'b1;
            trim_b    <= 1'b0;
            line_b    <= 1'b0;
            checking  <= 1'b0;
            bit_index <= 3'd5;
            timer     <= STEP_LAST;
            trim_fail <= 1'b0;
            done      <= 1'b0;
        end else if (!run || done) begin
            trim_a <= 1'b0;
            trim_b <= 1'b0;
        end else if (timer != 2'd0) begin
            timer <= timer - 2'd1;
        end else begin
            timer <= STEP_LAST;

            if (!checking) begin
                // decide this bit, try the next
                if (bit_index == 3'd0) begin
                    checking <= 1'b1;
                    if (line_b)
                        tb <= settled;
                    else
                        ta <= settled;
                end else begin
                    bit_index <= bit_index - 3'd1;
                    if (line_b)
                        tb <= settled | (bit_mask >> 1);
                    else
                        ta <= settled | (bit_mask >> 1);
                end
            end else begin
                // final check, then line B or finish
                trim_fail <= trim_fail || line_fails;
                checking  <= 1'b0;
                bit_index <= 3'd5;
                if (!line_b) begin
                    line_b <= 1'b1;
                    tb     <= 6'd32;
                    trim_a <= 1'b0;
                    trim_b <= 1'b1;
                end else begin
                    trim_b <= 1'b0;
                    done   <= 1'b1;
                end
            end
        end
    end

endmodule
