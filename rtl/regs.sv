// Register block of the calibration logic
//
// Writes land on the rising reference edge while we is high, and rdata is read straight from addr.
// A ratio that is odd or outside 16 to 32 is refused. The running ratio then stays, and
// ratio_refused is set until the next accepted ratio write. A lock count outside 8 to 32 is
// clamped to the nearer end and reads back as clamped, because the status byte has no bit left.

`timescale 1ns/1ps

module regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,

    output logic [5:0] ratio,
    output logic       enable,
    output logic       ppm_en,
    output logic       pr_en,
    output logic       force_band,
    output logic       force_trim,
    output logic [3:0] band_force,
    output logic [5:0] trim_a_force,
    output logic [5:0] trim_b_force,
    output logic       restart,
    output logic [5:0] lock_count,

    input  logic       locked,
    input  logic       band_fail,
    input  logic       trim_fail,
    input  logic [3:0] state,
    input  logic [3:0] band,
    input  logic [5:0] trim_a,
    input  logic [5:0] trim_b,
    input  logic [7:0] count
);

    localparam logic [3:0] ADDR_RATIO      = 4'd0;
    localparam logic [3:0] ADDR_CONTROL    = 4'd1;
    localparam logic [3:0] ADDR_BAND_FORCE = 4'd2;
    localparam logic [3:0] ADDR_TRIM_A     = 4'd3;
    localparam logic [3:0] ADDR_TRIM_B     = 4'd4;
    localparam logic [3:0] ADDR_STATUS     = 4'd5;
    localparam logic [3:0] ADDR_BAND       = 4'd6;
    localparam logic [3:0] ADDR_TA         = 4'd7;
    localparam logic [3:0] ADDR_TB         = 4'd8;
    localparam logic [3:0] ADDR_COUNT      = 4'd9;
    localparam logic [3:0] ADDR_LOCK_COUNT = 4'd10;

    localparam logic [7:0] LOCK_COUNT_MIN = 8'd8;
    localparam logic [7:0] LOCK_COUNT_MAX = 8'd32;

    logic ratio_write;
    logic ratio_valid;
    logic ratio_refused;
    logic [5:0] lock_count_clamped;

    assign ratio_write = we && addr == ADDR_RATIO;
    assign ratio_valid = !wdata[0] && wdata >= 8'd16 && wdata <= 8'd32;

    assign lock_count_clamped = wdata < LOCK_COUNT_MIN ? 6'(LOCK_COUNT_MIN)
                              : wdata > LOCK_COUNT_MAX ? 6'(LOCK_COUNT_MAX)
                              : wdata[5:0];

    // writable registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio         <= 6'd32;
            ratio_refused <= 1'b0;
            enable        <= 1'b0;
            ppm_en        <= 1'b1;
            pr_en         <= 1'b1;
            force_band    <= 1'b0;
            force_trim    <= 1'b0;
            band_force    <= 4'd0;
            trim_a_force  <= 6'd32;
            trim_b_force  <= 6'd32;
            lock_count    <= 6'd32;
        end else if (we) begin
            case (addr)
                ADDR_RATIO: begin
                    ratio_refused <= !ratio_valid;
                    if (ratio_valid)
                        ratio <= wdata[5:0];
                end
                ADDR_CONTROL: begin
                    enable     <= wdata[0];
                    ppm_en     <= wdata[1];
                    pr_en      <= wdata[2];
                    force_band <= wdata[3];
                    force_trim <= wdata[4];
                end
                ADDR_BAND_FORCE: band_force   <= wdata[3:0];
                ADDR_TRIM_A:     trim_a_force <= wdata[5:0];
                ADDR_TRIM_B:     trim_b_force <= wdata[5:0];
                ADDR_LOCK_COUNT: lock_count   <= lock_count_clamped;
                default: ;
            endcase
        end
    end

    // restart request, one period long
    // A rewrite of the running ratio is accepted but starts nothing, because the loop is already there.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            restart <= 1'b0;
        else
            restart <= (we && addr == ADDR_CONTROL && wdata[7])
                    || (ratio_write && ratio_valid && wdata[5:0] != ratio);
    end

    // read port
    always_comb begin
        case (addr)
            ADDR_RATIO:      rdata = {2'b00, ratio};
            ADDR_CONTROL:    rdata = {3'b000, force_trim, force_band, pr_en, ppm_en, enable};
            ADDR_BAND_FORCE: rdata = {4'h0, band_force};
            ADDR_TRIM_A:     rdata = {2'b00, trim_a_force};
            ADDR_TRIM_B:     rdata = {2'b00, trim_b_force};
            ADDR_STATUS:     rdata = {state, ratio_refused, trim_fail, band_fail, locked};
            ADDR_BAND:       rdata = {4'h0, band};
            ADDR_TA:         rdata = {2'b00, trim_a};
            ADDR_TB:         rdata = {2'b00, trim_b};
            ADDR_COUNT:      rdata = count;
            ADDR_LOCK_COUNT: rdata = {2'b00, lock_count};
            default:         rdata = 8'h00;
        endcase
    end

endmodule
