// Band search by counting divider edges
//
// With the pump off and vctl held at vhold, we wait 100 reference periods for vctl to settle, then
// count div edges over 32 reference periods for each band tried. A binary search over the four band
// bits (a higher band is faster) is followed by the bands one step either side that it has not
// counted yet, and the band whose count lies nearest 32 is kept. band_fail is raised only when that
// count shows the band more than 12% off 32, beyond what its lockable span can reach.

`timescale 1ns/1ps

module band_search #(
    // From a cold start Cz charges through the filter resistor and the hold path, a time constant
    // near 0.9 us, so vctl needs about 3.7 us to come within 20 mV of vhold.
    parameter int SETTLE_PERIODS = 100,
    // band switch and the two synchroniser flops
    parameter int GAP_PERIODS    = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       div,
    input  logic       start,
    input  logic       run,
    output logic [3:0] band,
    output logic [7:0] count,
    output logic       band_fail,
    output logic       done
);

    localparam logic [7:0] TARGET       = 8'd32;
    localparam int         WINDOW       = 32;
    // A window of 32 periods counts a band that runs x div periods in it as floor(x) or ceil(x),
    // so a count c only shows x within (c - 1, c + 1). A count 5 away from 32 is the nearest that
    // proves the band more than 12% (3.84 counts) off, and a band 4 away may still lock.
    localparam logic [7:0] FAIL_DISTANCE = 8'd5;

    typedef enum logic [1:0] {
        IDLE,
        WAIT,
        COUNT,
        FINISHED
    } phase_t;

    // div domain: binary counter with a Gray copy
    logic       div_reset_meta;
    logic       div_reset_n;
    logic [7:0] div_binary;
    logic [7:0] div_gray;
    logic [7:0] div_next;

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            div_reset_meta <= 1'b0;
            div_reset_n    <= 1'b0;
        end else begin
            div_reset_meta <= 1'b1;
            div_reset_n    <= div_reset_meta;
        end
    end

    assign div_next = div_binary + 8'd1;

    always_ff @(posedge div or negedge div_reset_n) begin
        if (!div_reset_n) begin
            div_binary <= 8'd0;
            div_gray   <= 8'd0;
        end else begin
            div_binary <= div_next;
            div_gray   <= div_next ^ (div_next >> 1);
        end
    end

    // Gray code into the ref domain
    // Only one bit of div_gray moves per div edge, so the two flops can only ever resolve to the
    // count just before or just after an edge.
    logic [7:0] gray_meta;
    logic [7:0] gray_sync;
    logic [7:0] edges;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= 8'd0;
            gray_sync <= 8'd0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end
    end

    function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
        logic [7:0] binary;
        binary[7] = gray[7];
        for (int i = 6; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    assign edges = gray_to_binary(gray_sync);

    // search state
    phase_t      phase;
    logic [6:0]  timer;
    logic [7:0]  window_start;
    logic        refining;
    logic [1:0]  bit_index;
    logic [1:0]  candidate;
    logic [3:0]  centre;
    logic [15:0] measured;
    logic [3:0]  best_band;
    logic [7:0]  best_count;
    logic [7:0]  best_distance;

    // result of the window that closes now
    logic [7:0]  window_count;
    logic [7:0]  distance;
    logic        better;
    logic [15:0] measured_next;
    logic [3:0]  prefix;
    logic [3:0]  centre_next;
    logic [1:0]  first_candidate;
    logic        refine_found;
    logic [1:0]  refine_index;
    logic [3:0]  refine_band;

    assign window_count  = edges - window_start;
    assign distance      = window_count >= TARGET ? window_count - TARGET : TARGET - window_count;
    assign better        = distance < best_distance;
    assign measured_next = measured | (16'd1 << band);

    // A count of 32 or more means the band is at least as fast as the target, so its bit is cleared.
    assign prefix = window_count >= TARGET ? band & ~(4'd1 << bit_index) : band;

    assign centre_next     = refining ? centre : prefix;
    assign first_candidate = refining ? candidate + 2'd1 : 2'd0;

    // next band one step either side, lowest first
    logic [4:0] below;
    logic [4:0] above;
    logic       below_open;
    logic       centre_open;
    logic       above_open;

    assign below       = {1'b0, centre_next} - 5'd1;
    assign above       = {1'b0, centre_next} + 5'd1;
    assign below_open  = first_candidate == 2'd0 && !below[4] && !measured_next[below[3:0]];
    assign centre_open = first_candidate <= 2'd1 && !measured_next[centre_next];
    assign above_open  = !above[4] && !measured_next[above[3:0]];

    always_comb begin
        refine_found = below_open || centre_open || above_open;
        if (below_open) begin
            refine_index = 2'd0;
            refine_band  = centre_next - 4'd1;
        end else if (centre_open) begin
            refine_index = 2'd1;
            refine_band  = centre_next;
        end else begin
            refine_index = 2'd2;
            refine_band  = centre_next + 4'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= IDLE;
            timer         <= 7'd0;
            window_start  <= 8'd0;
            refining      <= 1'b0;
            bit_index     <= 2'd3;
            candidate     <= 2'd0;
            centre        <= 4'd8;
            measured      <= 16'd0;
            band          <= 4'd8;
            best_band     <= 4'd8;
            best_count    <= 8'd0;
            best_distance <= 8'hFF;
            count         <= 8'd0;
            band_fail     <= 1'b0;
            done          <= 1'b0;
        end else if (start) begin
            phase         <= WAIT;
            timer         <= 7'(SETTLE_PERIODS - 1);
            refining      <= 1'b0;
            bit_index     <= 2'd3;
            candidate     <= 2'd0;
            measured      <= 16'd0;
            band          <= 4'd8;
            best_distance <= 8'hFF;
            band_fail     <= 1'b0;
            done          <= 1'b0;
        end else if (!run) begin
            phase <= IDLE;
        end else begin
            case (phase)
                WAIT: begin
                    if (timer == 7'd0) begin
                        phase        <= COUNT;
                        timer        <= 7'(WINDOW - 1);
                        window_start <= edges;
                    end else begin
                        timer <= timer - 7'd1;
                    end
                end

                COUNT: begin
                    if (timer != 7'd0) begin
                        timer <= timer - 7'd1;
                    end else begin
                        measured <= measured_next;
                        if (better) begin
                            best_band     <= band;
                            best_count    <= window_count;
                            best_distance <= distance;
                        end

                        // next band
                        if (!refining && bit_index != 2'd0) begin
                            bit_index <= bit_index - 2'd1;
                            band      <= prefix | (4'd1 << (bit_index - 2'd1));
                            phase     <= WAIT;
                            timer     <= 7'(GAP_PERIODS - 1);
                        end else if (refine_found) begin
                            refining  <= 1'b1;
                            centre    <= centre_next;
                            candidate <= refine_index;
                            band      <= refine_band;
                            phase     <= WAIT;
                            timer     <= 7'(GAP_PERIODS - 1);
                        end else begin
                            band      <= better ? band : best_band;
                            count     <= better ? window_count : best_count;
                            band_fail <= (better ? distance : best_distance) >= FAIL_DISTANCE;
                            done      <= 1'b1;
                            phase     <= FINISHED;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
