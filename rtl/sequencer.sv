// Start-up sequencer of the PLL
//
// Setting enable starts calibration. The pump is steered off, hold pins vctl to vhold, and band
// search and slot trim run side by side. When both are done (or forced), hold is released and the
// loop acquires at code N with PPM and PR off. Once lock_detect reports lock, PPM and PR come on as
// the control register allows, and a loss of lock that lasts 64 periods starts calibration again.

`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       force_band,
    input  logic       force_trim,
    input  logic       restart,
    input  logic       band_done,
    input  logic       trim_done,
    input  logic       lock_seen,
    output logic [3:0] state,
    output logic       start,
    output logic       calibrating,
    output logic       tracking,
    output logic       off,
    output logic       hold,
    output logic       locked
);

    localparam logic [3:0] IDLE      = 4'd0;
    localparam logic [3:0] CALIBRATE = 4'd1;
    localparam logic [3:0] ACQUIRE   = 4'd2;
    localparam logic [3:0] LOCKED    = 4'd3;
    localparam logic [3:0] LOST      = 4'd4;

    localparam logic [5:0] LOST_LAST = 6'd63;

    logic [3:0] next_state;
    logic [3:0] first_state;
    logic       begin_run;
    logic [5:0] lost_timer;

    // With both band and trims forced there is nothing to calibrate, and hold is skipped.
    assign first_state = force_band && force_trim ? ACQUIRE : CALIBRATE;

    always_comb begin
        next_state = state;
        begin_run  = 1'b0;

        if (!enable) begin
            next_state = IDLE;
        end else if (state == IDLE || restart) begin
            next_state = first_state;
            begin_run  = 1'b1;
        end else begin
            case (state)
                CALIBRATE:
                    if ((band_done || force_band) && (trim_done || force_trim))
                        next_state = ACQUIRE;
                ACQUIRE:
                    if (lock_seen)
                        next_state = LOCKED;
                LOCKED:
                    if (!lock_seen)
                        next_state = LOST;
                LOST:
                    if (lock_seen) begin
                        next_state = LOCKED;
                    end else if (lost_timer == LOST_LAST) begin
                        next_state = first_state;
                        begin_run  = 1'b1;
                    end
                default:
                    next_state = IDLE;
            endcase
        end
    end

    // Band search and trim see start on the edge that enters CALIBRATE, so their done flags from
    // an earlier run are already cleared when the sequencer next looks at them.
    assign start       = begin_run && next_state == CALIBRATE;
    assign calibrating = state == CALIBRATE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            lost_timer <= 6'd0;
            tracking   <= 1'b0;
            off        <= 1'b1;
            hold       <= 1'b0;
            locked     <= 1'b0;
        end else begin
            state      <= next_state;
            lost_timer <= state == LOST && next_state == LOST ? lost_timer + 6'd1 : 6'd0;
            tracking   <= !begin_run && (next_state == ACQUIRE || next_state == LOCKED
                                         || next_state == LOST);
            off        <= next_state == IDLE || next_state == CALIBRATE;
            hold       <= next_state == CALIBRATE;
            locked     <= next_state == LOCKED;
        end
    end

endmodule
