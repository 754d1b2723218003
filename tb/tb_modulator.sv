// Self-checking testbench for lfsr15, modulator and cosim_modulator

`timescale 1ns/1ps

module tb_modulator;

    localparam int PERIOD = 32767;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic       ppm_en  = 1'b0;
    logic       pr_en   = 1'b0;
    logic [5:0] ratio   = 6'd32;
    logic [1:0] s;
    logic       swap;
    logic       ppm;
    logic       pr;
    logic [5:0] code;

    logic [8:0]  d_in;
    logic [10:0] d_out;

    int passed = 0;
    int failed = 0;

    always #20 ref_clk = !ref_clk;

    modulator dut (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .ppm_en  (ppm_en),
        .pr_en   (pr_en),
        .ratio   (ratio),
        .s       (s),
        .swap    (swap),
        .ppm     (ppm),
        .pr      (pr),
        .code    (code)
    );

    cosim_modulator wrapper (
        .d_in  (d_in),
        .d_out (d_out)
    );

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // Outputs are sampled in the middle of the high phase, well away from the
    // edge that updates them.
    task automatic next_period();
        @(posedge ref_clk);
        #10;
    endtask

    task automatic reset_dut();
        rst_n = 1'b0;
        repeat (2) next_period();
        @(negedge ref_clk);
        rst_n = 1'b1;
    endtask

    // LFSR sequence
    task automatic test_lfsr();
        bit          seen [0:PERIOD];
        logic [14:0] start;
        int          zero_states = 0;
        int          repeats     = 0;
        int          missing     = 0;

        ppm_en = 1'b1;
        reset_dut();
        next_period();
        start = dut.state;

        for (int cycle = 0; cycle < PERIOD; cycle++) begin
            if (dut.state == '0)
                zero_states++;
            else if (seen[dut.state])
                repeats++;
            else
                seen[dut.state] = 1'b1;
            next_period();
        end

        for (int value = 1; value <= PERIOD; value++)
            if (!seen[value])
                missing++;

        check(zero_states == 0, "lfsr never zero");
        check(repeats == 0 && missing == 0, "lfsr visits every state once");
        check(dut.state == start, "lfsr period 32767");
        $display("lfsr: %0d repeats, %0d missing, %0d zero states",
                 repeats, missing, zero_states);

        // Forcing zero stands in for an upset; the next edge must reload
        // the seed.
        @(negedge ref_clk);
        force dut.u_lfsr.state = '0;
        #1;
        release dut.u_lfsr.state;
        check(dut.u_lfsr.state == '0, "lfsr zero state forced");
        next_period();
        check(dut.u_lfsr.state == dut.u_lfsr.SEED, "lfsr zero state reloads seed");
    endtask

    // slot and swap statistics over two LFSR periods
    task automatic test_slots_and_swap();
        int   slot_count [4] = '{0, 0, 0, 0};
        int   pair_errors  = 0;
        int   first_ones   = 0;
        logic first_swap;

        ppm_en = 1'b1;
        reset_dut();

        for (int cycle = 0; cycle < 2 * PERIOD; cycle++) begin
            next_period();
            slot_count[s]++;
            if (cycle % 2 == 0) begin
                first_swap = swap;
                first_ones += swap;
            end else if (swap == first_swap) begin
                pair_errors++;
            end
        end

        check(pair_errors == 0, "swap differs within every aligned pair");
        check(first_ones > PERIOD / 4 && first_ones < 3 * PERIOD / 4,
              "swap pair polarity varies");
        for (int value = 0; value < 4; value++)
            check(slot_count[value] > 2 * PERIOD / 4 * 99 / 100 &&
                  slot_count[value] < 2 * PERIOD / 4 * 101 / 100,
                  $sformatf("s = %0d count near a quarter", value));
        $display("slots: %0d %0d %0d %0d over %0d periods, %0d pair errors",
                 slot_count[0], slot_count[1], slot_count[2], slot_count[3],
                 2 * PERIOD, pair_errors);
    endtask

    // PPM off
    task automatic test_ppm_off();
        int nonzero = 0;

        ppm_en = 1'b0;
        pr_en  = 1'b1;
        repeat (1000) begin
            next_period();
            if (s != 2'b00 || swap != 1'b0 || ppm != 1'b0)
                nonzero++;
        end
        check(nonzero == 0, "ppm off forces s = 0 and swap = 0");
    endtask

    // Pump code table
    task automatic test_code();
        for (int n = 16; n <= 32; n += 2) begin
            ratio = n;
            pr_en = 1'b0;
            next_period();
            check(code == n && pr == 1'b0, $sformatf("code = N at N = %0d, pr off", n));
            pr_en = 1'b1;
            next_period();
            check(code == n / 2 && pr == 1'b1, $sformatf("code = N/2 at N = %0d, pr on", n));
        end
    endtask

    // Reset release
    task automatic test_reset();
        ppm_en = 1'b1;
        pr_en  = 1'b1;
        ratio  = 6'd24;
        rst_n  = 1'b0;
        next_period();
        check(s == 2'b00 && swap == 1'b0 && ppm == 1'b0 && pr == 1'b0 && code == 6'd0,
              "reset values");
        @(negedge ref_clk);
        rst_n = 1'b1;
        next_period();
        check((^{s, swap, ppm, pr, code}) !== 1'bx, "outputs known after reset release");
        check(ppm && pr && code == 6'd12, "outputs follow inputs after reset release");
    endtask

    // Wrapper from power-up, ratio given as M
    task automatic test_wrapper();
        int          known_at = -1;
        logic [14:0] previous;

        d_in = {5'd16, 1'b1, 1'b1, 1'b0, 1'b0};
        for (int cycle = 0; cycle < 4; cycle++) begin
            d_in[0] = 1'b1;
            #20;
            d_in[0] = 1'b0;
            #20;
        end
        check(d_out == '0, "wrapper held in reset");

        d_in[1] = 1'b1;
        for (int cycle = 1; cycle <= 4; cycle++) begin
            d_in[0] = 1'b1;
            #10;
            if (known_at < 0 && (^d_out) !== 1'bx && d_out[3])
                known_at = cycle;
            d_in[0] = 1'b0;
            #30;
        end
        check(known_at == 3, "wrapper outputs valid on the third edge after rst_n");
        check(d_out[10:5] == 6'd16 && d_out[4:3] == 2'b11, "wrapper bit map");
        d_in[3] = 1'b0;
        d_in[0] = 1'b1;
        #10;
        check(d_out[10:5] == 6'd32 && d_out[4] == 1'b0, "wrapper code = 2M with pr off");

        // an x on ref between the bridge thresholds
        d_in[0] = 1'b0;
        #30;
        previous = wrapper.u_modulator.state;
        d_in[0] = 1'bx;
        #1;
        d_in[0] = 1'b1;
        #10;
        check(wrapper.u_modulator.state == {previous[13:0], previous[14] ^ previous[13]},
              "wrapper takes one step for ref 0-x-1");
    endtask

    // pump code invariant
    logic [5:0] ratio_sampled;
    logic       running;

    always @(posedge ref_clk)
        ratio_sampled <= ratio;

    always @(posedge ref_clk or negedge rst_n)
        running <= rst_n;

    always @(negedge ref_clk) begin
        if (running === 1'b1 && code !== (pr ? {1'b0, ratio_sampled[5:1]} : ratio_sampled)) begin
            failed++;
            if (failed <= 10)
                $display("FAIL code %0d with pr = %b at ratio %0d, t = %0t",
                         code, pr, ratio_sampled, $time);
        end
    end

    initial begin
        test_reset();
        test_code();
        test_ppm_off();
        test_lfsr();
        test_slots_and_swap();
        test_wrapper();

        $display("%0d passed, %0d failed", passed, failed);
        // Icarus returns the code to the shell, and the summary stays the
        // last line of the log.
        $finish_and_return(failed != 0);
    end

endmodule
