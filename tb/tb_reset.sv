// Reset test of pll_logic: every input unknown before reset, known after

`timescale 1ns/1ps

module tb_reset;

    localparam real T = 40.0;

    logic       ref_clk = 1'bx;
    logic       rst_n   = 1'bx;
    logic       div     = 1'bx;
    logic       wide    = 1'bx;
    logic       q8      = 1'bx;
    logic       q3      = 1'bx;
    logic       we      = 1'bx;
    logic [3:0] addr    = 4'bx;
    logic [7:0] wdata   = 8'bx;
    logic [7:0] rdata;
    logic [3:0] band;
    logic [4:0] m;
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
    logic       band_fail;
    logic       trim_fail;

    pll_logic dut (.*);

    logic [46:0] outputs;

    assign outputs = {rdata, band, m, ta, tb, trim_a, trim_b, s, swap, ppm, pr, code, off, hold,
                      locked, band_fail, trim_fail};

    function automatic int unknown_bits();
        int count;
        count = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                count++;
        return count;
    endfunction

    // clocks once the inputs are known
    bit running = 1'b0;

    initial begin
        wait (running);
        ref_clk = 1'b0;
        forever #(T / 2) ref_clk = !ref_clk;
    end

    initial begin
        wait (running);
        div = 1'b0;
        forever #(T / 2 * 0.93) div = !div;
    end

    // sampler and wide register, moving during the calibration
    always @(posedge ref_clk) begin
        #0.2;
        q8 = $random;
        q3 = $random;
        wide = $random;
    end

    int worst   = 0;
    int samples = 0;
    bit counting = 1'b0;

    always @(negedge ref_clk)
        if (counting) begin
            if (unknown_bits() > worst)
                worst = unknown_bits();
            samples++;
        end

    initial begin
        #100;
        rst_n = 1'b0;
        #100;
        we    = 1'b0;
        addr  = 4'd5;
        wdata = 8'd0;
        running = 1'b1;
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;
        counting = 1'b1;

        // run a calibration so that every register is used
        repeat (5) @(negedge ref_clk);
        we    = 1'b1;
        addr  = 4'd1;
        wdata = 8'h07;
        @(negedge ref_clk);
        we    = 1'b0;
        for (int p = 0; p < 600; p++) begin
            addr = 4'(p % 16);
            @(negedge ref_clk);
        end

        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", worst);
        $finish;
    end

endmodule
