// Self-checking testbench of pll_logic, with a behavioural ring, divider, loop and slot lines

`timescale 1ns/1ps

module tb_pll_logic;

    localparam real T     = 40.0;
    localparam real F_REF = 25.0e6;
    localparam real VHOLD = 1.1;

    localparam logic [3:0] IDLE      = 4'd0;
    localparam logic [3:0] CALIBRATE = 4'd1;
    localparam logic [3:0] ACQUIRE   = 4'd2;
    localparam logic [3:0] LOCKED    = 4'd3;
    localparam logic [3:0] LOST      = 4'd4;

    // pll_logic ports
    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic       div     = 1'b0;
    logic       wide    = 1'b0;
    logic       q8      = 1'b0;
    logic       q3      = 1'b0;
    logic       we      = 1'b0;
    logic [3:0] addr    = 4'd0;
    logic [7:0] wdata   = 8'd0;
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

    logic [31:0] d_out;

    int passed = 0;
    int failed = 0;

    always #(T / 2) ref_clk = !ref_clk;

    pll_logic dut (.*);

    // The wrapper gets the same inputs with every 0 sent as x, the way an adc_bridge can send a
    // level between its thresholds. It reads x as 0, so its outputs must follow the DUT bit for bit.
    logic [18:0] d_in_known;
    logic [18:0] d_in;

    assign d_in_known = {wdata, addr, we, q3, q8, wide, div, rst_n, ref_clk};

    for (genvar i = 0; i < 19; i++)
        assign d_in[i] = d_in_known[i] ? 1'b1 : 1'bx;

    cosim_top wrapper (
        .d_in  (d_in),
        .d_out (d_out)
    );

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s (at %0t)", name, $time);
        end
    endtask

    // ring and divider
    // Bands are 5.5% apart and K_vco/f is 0.8 per volt around vhold. ring_scale moves every band
    // together, to put the target outside the bank.
    localparam real BAND0_HZ  = 380.0e6;
    localparam real BAND_STEP = 1.055;
    localparam real KV        = 0.8;

    real ring_scale = 1.0;
    real vctl       = 0.0;

    function automatic real band_hz(input int band_index);
        return ring_scale * BAND0_HZ * (BAND_STEP ** band_index);
    endfunction

    function automatic real ring_hz(input int band_index, input real v);
        return band_hz(band_index) * (1.0 + KV * (v - VHOLD));
    endfunction

    function automatic int ratio_now();
        return $isunknown(m) || m == 5'd0 ? 32 : 2 * int'(m);
    endfunction

    function automatic real div_error();
        real f_div;
        f_div = ring_hz(int'(band), vctl) / ratio_now();
        return f_div > F_REF ? f_div / F_REF - 1.0 : 1.0 - f_div / F_REF;
    endfunction

    initial forever begin
        real half;
        half = 0.5e9 * ratio_now() / ring_hz($isunknown(band) ? 8 : int'(band), vctl);
        #(half) div = !div;
    end

    // loop filter and pump
    // Hold pulls vctl to vhold with the time constant of (R + R_hold) Cz, about 23 periods from a
    // cold Cz. Once the pump runs, vctl moves a
    // sixteenth of the way to the lock point each period, which is all the lock detector needs.
    function automatic real lock_voltage();
        real v;
        v = VHOLD + (ratio_now() * F_REF / band_hz(int'(band)) - 1.0) / KV;
        return v < 0.2 ? 0.2 : (v > 1.7 ? 1.7 : v);
    endfunction

    always @(posedge ref_clk) begin
        #0.5;
        if (hold)
            vctl = vctl + (VHOLD - vctl) * (1.0 - $exp(-1.0 / 23.0));
        else if (!off)
            vctl = vctl + (lock_voltage() - vctl) / 16.0;
    end

    // wide register, taken on the falling edge of refq
    logic wide_forced = 1'b0;

    always @(posedge ref_clk) begin
        #30;
        wide = wide_forced || div_error() > 0.002;
    end

    // slot lines and sampler
    // A cell is cell0 - step * code (ns), eight cells a line. The sampler reads tap 8 and tap 3 of
    // the line under trim on the reference edge, which rises at every multiple of T.
    real cell0_a = 6.6;
    real step_a  = 0.05;
    real cell0_b = 6.8;
    real step_b  = 0.055;

    function automatic real line_delay(input bit line_b, input int trim_code);
        return line_b ? 8.0 * (cell0_b - step_b * trim_code) : 8.0 * (cell0_a - step_a * trim_code);
    endfunction

    function automatic bit tap_high(input real delay);
        real phase;
        phase = delay / T - $floor(delay / T);
        return phase > 0.5;
    endfunction

    logic       sampled_a;
    logic       sampled_b;
    logic [5:0] sampled_ta;
    logic [5:0] sampled_tb;

    always @(negedge ref_clk) begin
        sampled_a  = trim_a;
        sampled_b  = trim_b;
        sampled_ta = ta;
        sampled_tb = tb;
    end

    always @(posedge ref_clk) begin
        real delay;
        #0.2;
        if (sampled_a || sampled_b) begin
            delay = sampled_b ? line_delay(1'b1, int'(sampled_tb)) : line_delay(1'b0, int'(sampled_ta));
            q8 = tap_high(delay);
            q3 = tap_high(3.0 * delay / 8.0);
        end else begin
            q8 = 1'b0;
            q3 = 1'b0;
        end
    end

    // rules that hold at every period
    int wrapper_mismatches = 0;
    int pump_on_in_trim    = 0;
    int count_unsettled    = 0;
    int both_lines         = 0;
    int code_wrong         = 0;
    int modulation_unlocked = 0;
    int modulation_after_fail = 0;
    int m_wrong            = 0;
    logic [5:0] ratio_before = 6'd32;
    logic       locked_before = 1'b0;
    logic       trim_fail_before = 1'b0;
    bit         watching = 1'b0;

    always @(negedge ref_clk) begin
        if (watching) begin
            if (d_out !== {locked, hold, !off, code, pr, ppm, swap, s, trim_b, trim_a, tb, ta, band}
                    || d_out[3:0] !== band || d_out[9:4] !== ta || d_out[15:10] !== tb
                    || d_out[16] !== trim_a || d_out[17] !== trim_b || d_out[19:18] !== s
                    || d_out[20] !== swap || d_out[21] !== ppm || d_out[22] !== pr
                    || d_out[28:23] !== code || d_out[29] !== !off || d_out[30] !== hold
                    || d_out[31] !== locked)
                wrapper_mismatches++;
            if ((trim_a || trim_b) && !(off && hold))
                pump_on_in_trim++;
            if (dut.u_band_search.phase == 2'd2
                    && !(off && hold && vctl > VHOLD - 0.02 && vctl < VHOLD + 0.02))
                count_unsettled++;
            if (trim_a && trim_b)
                both_lines++;
            if (code !== (pr ? ratio_before >> 1 : ratio_before))
                code_wrong++;
            if ((ppm || pr) && !locked_before)
                modulation_unlocked++;
            if ((ppm || pr) && trim_fail_before)
                modulation_after_fail++;
            if ({m, 1'b0} !== dut.ratio)
                m_wrong++;
        end
        ratio_before     = dut.ratio;
        locked_before    = locked;
        trim_fail_before = trim_fail;
    end

    // lock detector rule, from the wide samples that the DUT takes
    // The sequencer acts one edge after the detector, so each state change is held against the
    // samples up to the edge before it.
    int         clean_run = 0;
    int         clean_run_before = 0;
    logic [3:0] wide_recent = 4'd0;
    logic [3:0] wide_recent_before = 4'd0;
    int         lock_entries_wrong = 0;
    int         lock_losses_wrong  = 0;
    int         last_entry_clean   = 0;
    bit         count_lowered      = 1'b0;
    logic [3:0] tracked_state = IDLE;

    always @(posedge ref_clk) begin
        clean_run_before   = clean_run;
        wide_recent_before = wide_recent;
        clean_run          = wide ? 0 : clean_run + 1;
        wide_recent        = {wide_recent[2:0], wide};
    end

    always @(negedge ref_clk) begin
        if (watching) begin
            if (dut.state == LOCKED && (tracked_state == ACQUIRE || tracked_state == LOST)) begin
                last_entry_clean = clean_run_before;
                if (clean_run_before != int'(dut.lock_count) && !count_lowered)
                    lock_entries_wrong++;
            end
            if (tracked_state == LOCKED && (dut.state == LOCKED || dut.state == LOST)
                    && (dut.state == LOST) != ($countones(wide_recent_before) >= 2))
                lock_losses_wrong++;
        end
        tracked_state = dut.state;
    end

    // state log, for the phase durations
    realtime entered [0:4];
    realtime band_done_at;
    realtime trim_done_at;
    logic [3:0] state_before = IDLE;
    logic       band_done_before = 1'b0;
    logic       trim_done_before = 1'b0;

    always @(negedge ref_clk) begin
        if (dut.state != state_before && dut.state <= LOST)
            entered[dut.state] = $realtime;
        if (dut.band_done && !band_done_before)
            band_done_at = $realtime;
        if (dut.trim_done && !trim_done_before)
            trim_done_at = $realtime;
        state_before     = dut.state;
        band_done_before = dut.band_done;
        trim_done_before = dut.trim_done;
    end

    // register port
    task automatic write_reg(input logic [3:0] address, input logic [7:0] value);
        @(negedge ref_clk);
        we    = 1'b1;
        addr  = address;
        wdata = value;
        @(negedge ref_clk);
        we    = 1'b0;
        wdata = 8'd0;
    endtask

    task automatic read_reg(input logic [3:0] address, output logic [7:0] value);
        addr = address;
        #1;
        value = rdata;
    endtask

    function automatic logic [3:0] state_now();
        return dut.state;
    endfunction

    task automatic wait_state(input logic [3:0] target, input int limit, output int periods);
        periods = 0;
        while (state_now() != target && periods < limit) begin
            @(negedge ref_clk);
            periods++;
        end
        if (state_now() != target)
            periods = -1;
    endtask

    task automatic periods(input int count);
        repeat (count) @(negedge ref_clk);
    endtask

    // band nearest the target at vhold, from the ring model
    function automatic real ideal_count(input int band_index);
        return 32.0 * band_hz(band_index) / (ratio_now() * F_REF);
    endfunction

    function automatic real ideal_distance(input int band_index);
        real c;
        c = ideal_count(band_index);
        return c > 32.0 ? c - 32.0 : 32.0 - c;
    endfunction

    function automatic real nearest_distance();
        real best;
        best = 1.0e9;
        for (int b = 0; b < 16; b++)
            if (ideal_distance(b) < best)
                best = ideal_distance(b);
        return best;
    endfunction

    function automatic bit trimmed_within_step(input bit line_b, input int trim_code);
        real step;
        real error;
        step  = 8.0 * (line_b ? step_b : step_a);
        error = line_delay(line_b, trim_code) - T;
        return (error < 0.0 ? -error : error) <= step;
    endfunction

    // A calibration from enable to lock, from vctl at 0 V with the pump idle
    task automatic cold_start(input int ratio, input string name, input bit expect_band_fail,
                              input bit expect_trim_fail);
        int         waited;
        logic [7:0] value;
        real        calibration;
        real        acquisition;

        write_reg(4'd1, 8'h06);
        periods(2);
        vctl = 0.0;
        write_reg(4'd0, 8'(ratio));
        write_reg(4'd1, 8'h07);

        wait_state(LOCKED, 2000, waited);
        check(waited >= 0, {name, ": locks"});
        periods(3);

        calibration = (entered[ACQUIRE] - entered[CALIBRATE]) / T;
        acquisition = (entered[LOCKED] - entered[ACQUIRE]) / T;
        $display("%s: band %0d (count %0d, ideal %.1f), ta %0d, tb %0d, band search %.0f, trim %.0f, calibration %.0f, acquisition and lock %.0f periods",
                 name, band, dut.count, ideal_count(int'(band)), ta, tb,
                 (band_done_at - entered[CALIBRATE]) / T, (trim_done_at - entered[CALIBRATE]) / T,
                 calibration, acquisition);

        check(m == 5'(ratio / 2), {name, ": m = N/2"});
        check(ideal_distance(int'(band)) <= nearest_distance() + 1.0, {name, ": nearest band kept"});
        check(band_fail == expect_band_fail, {name, ": band_fail"});
        check(trim_fail == expect_trim_fail, {name, ": trim_fail"});
        check(locked, {name, ": locked output"});
        if (expect_trim_fail)
            check(!ppm && !pr && code == 6'(ratio), {name, ": PPM and PR off, code N after trim_fail"});
        else
            check(ppm && pr && code == 6'(ratio / 2), {name, ": PPM and PR on, code N/2"});

        read_reg(4'd5, value);
        check(value == {LOCKED, 1'b0, expect_trim_fail, expect_band_fail, 1'b1}, {name, ": status register"});
        read_reg(4'd6, value);
        check(value == {4'h0, band}, {name, ": band register"});
        read_reg(4'd7, value);
        check(value == {2'b00, ta}, {name, ": trim_a register"});
        read_reg(4'd8, value);
        check(value == {2'b00, tb}, {name, ": trim_b register"});
        read_reg(4'd9, value);
        check(value == dut.count && value >= 8'(int'($floor(ideal_count(int'(band)))) - 1)
              && value <= 8'(int'($ceil(ideal_count(int'(band)))) + 1), {name, ": count register"});
    endtask

    // Tests
    task automatic test_reset_values();
        logic [7:0] value;
        read_reg(4'd0, value);
        check(value == 8'd32, "reset: ratio 32");
        read_reg(4'd1, value);
        check(value == 8'h06, "reset: control 0x06");
        read_reg(4'd2, value);
        check(value == 8'd0, "reset: band_force 0");
        read_reg(4'd3, value);
        check(value == 8'd32, "reset: trim_a_force 32");
        read_reg(4'd4, value);
        check(value == 8'd32, "reset: trim_b_force 32");
        read_reg(4'd5, value);
        check(value == 8'h00, "reset: status idle");
        read_reg(4'd10, value);
        check(value == 8'd32, "reset: lock_count 32");
        check(off && !hold && !ppm && !pr && code == 6'd32 && m == 5'd16 && !locked,
              "reset: pump off, no hold, code N");
    endtask

    task automatic test_cold_starts();
        int         waited;
        logic [7:0] value;

        cold_start(32, "cold start N = 32", 1'b0, 1'b0);
        check(trimmed_within_step(1'b0, int'(ta)), "cold start N = 32: line A within one step of T");
        check(trimmed_within_step(1'b1, int'(tb)), "cold start N = 32: line B within one step of T");

        cold_start(16, "cold start N = 16", 1'b0, 1'b0);
        check(trimmed_within_step(1'b0, int'(ta)), "cold start N = 16: line A within one step of T");
        check(trimmed_within_step(1'b1, int'(tb)), "cold start N = 16: line B within one step of T");

        // a new ratio restarts calibration
        write_reg(4'd0, 8'd24);
        periods(1);
        check(state_now() == CALIBRATE && hold && off, "new ratio restarts calibration");
        wait_state(LOCKED, 2000, waited);
        periods(2);
        check(waited >= 0 && m == 5'd12 && ppm && pr && code == 6'd12, "new ratio 24 locks");

        // PPM without PR keeps code N
        write_reg(4'd1, 8'h03);
        periods(2);
        check(state_now() == LOCKED && ppm && !pr && code == 6'd24, "PPM alone: code N");
        write_reg(4'd1, 8'h05);
        periods(2);
        check(state_now() == LOCKED && !ppm && pr && s == 2'd0 && !swap && code == 6'd12,
              "PR alone: code N/2, slot 0, no swap");
        write_reg(4'd1, 8'h07);

        // restart bit
        write_reg(4'd1, 8'h87);
        periods(1);
        check(state_now() == CALIBRATE, "restart bit restarts calibration");
        read_reg(4'd1, value);
        check(value == 8'h07, "restart bit reads 0");
        wait_state(LOCKED, 2000, waited);
        check(waited >= 0, "relocks after restart");
    endtask

    task automatic refuse_ratio(input logic [7:0] bad);
        logic [7:0] value;
        logic [3:0] band_then;
        bit         stayed;

        band_then = band;
        write_reg(4'd0, bad);
        stayed = 1'b1;
        for (int p = 0; p < 40; p++) begin
            @(negedge ref_clk);
            stayed &= state_now() == LOCKED;
        end
        read_reg(4'd0, value);
        check(value == 8'd24 && m == 5'd12, $sformatf("ratio %0d refused, 24 kept", bad));
        read_reg(4'd5, value);
        check(value[3] == 1'b1, $sformatf("ratio %0d sets ratio_refused", bad));
        check(stayed && band == band_then, $sformatf("ratio %0d leaves the loop locked", bad));
    endtask

    task automatic test_refused_ratio();
        logic [7:0] value;

        refuse_ratio(8'd17);
        refuse_ratio(8'd34);
        refuse_ratio(8'd14);
        refuse_ratio(8'd0);
        refuse_ratio(8'd152);

        write_reg(4'd0, 8'd24);
        periods(2);
        read_reg(4'd5, value);
        check(!value[3] && state_now() == LOCKED, "same ratio accepted, flag cleared, no restart");
    endtask

    task automatic test_unused_addresses();
        logic [87:0] registers_then;
        logic [87:0] registers_now;
        logic [7:0]  value;
        logic [31:0] outputs_then;
        bit          same;

        for (int a = 0; a < 11; a++) begin
            read_reg(4'(a), value);
            registers_then[8 * a +: 8] = value;
        end
        outputs_then = d_out;

        for (int a = 11; a < 16; a++)
            write_reg(4'(a), 8'hFF);
        periods(2);

        for (int a = 0; a < 11; a++) begin
            read_reg(4'(a), value);
            registers_now[8 * a +: 8] = value;
        end
        check(registers_now == registers_then, "write to unused addresses changes no register");

        // s and swap keep moving with the LFSR, so they are left out
        check({d_out[31:21], d_out[17:0]} == {outputs_then[31:21], outputs_then[17:0]},
              "write to unused addresses changes no output");

        same = 1'b1;
        for (int a = 11; a < 16; a++) begin
            read_reg(4'(a), value);
            same &= value == 8'h00;
        end
        check(same, "unused addresses read 0");
    endtask

    task automatic test_loss_of_lock();
        int      waited;
        realtime lost_at;

        // one wide period in four keeps lock
        @(negedge ref_clk);
        wide_forced = 1'b1;
        periods(1);
        wide_forced = 1'b0;
        periods(8);
        check(state_now() == LOCKED && locked, "one wide period in four keeps lock");

        // two in four lose it, and a quick relock does not restart
        wide_forced = 1'b1;
        periods(1);
        wide_forced = 1'b0;
        periods(1);
        wide_forced = 1'b1;
        periods(1);
        wide_forced = 1'b0;
        periods(3);
        check(state_now() == LOST && !locked && !ppm && !pr && code == 6'd24,
              "two wide periods in four: lost, PPM and PR off, code N");
        wait_state(LOCKED, 64, waited);
        periods(2);
        check(waited >= 0 && ppm && pr, "relocks without restart, PPM and PR back on");
        check(entered[CALIBRATE] < entered[LOST], "no calibration in a short loss");

        // a loss of 64 periods restarts
        periods(4);
        wide_forced = 1'b1;
        wait_state(LOST, 10, waited);
        lost_at = entered[LOST];
        wait_state(CALIBRATE, 100, waited);
        wide_forced = 1'b0;
        check(waited >= 0 && (entered[CALIBRATE] - lost_at) / T == 64.0,
              $sformatf("64 periods out of lock restart calibration (%.0f)",
                        (entered[CALIBRATE] - lost_at) / T));
        wait_state(LOCKED, 2000, waited);
        check(waited >= 0, "relocks after the restart");
    endtask

    task automatic lock_count_written(input logic [7:0] written, input logic [7:0] expected);
        logic [7:0] value;
        write_reg(4'd10, written);
        read_reg(4'd10, value);
        check(value == expected && dut.lock_count == 6'(expected),
              $sformatf("lock count %0d reads %0d (%0d)", written, expected, value));
    endtask

    task automatic test_lock_count();
        int  waited;
        real acquisition_32;
        real acquisition_8;

        // The behavioural loop acquires the same way whatever the count, so a short count can only
        // move the lock edge.
        cold_start(32, "lock count 32", 1'b0, 1'b0);
        acquisition_32 = (entered[LOCKED] - entered[ACQUIRE]) / T;
        check(last_entry_clean == 32, $sformatf("lock count 32: locks after 32 clean periods (%0d)", last_entry_clean));

        lock_count_written(8'd8, 8'd8);
        cold_start(32, "lock count 8", 1'b0, 1'b0);
        acquisition_8 = (entered[LOCKED] - entered[ACQUIRE]) / T;
        check(last_entry_clean == 8, $sformatf("lock count 8: locks after 8 clean periods (%0d)", last_entry_clean));
        check(acquisition_32 - acquisition_8 == 24.0,
              $sformatf("lock count 8: locks 24 periods sooner than 32 (%.0f)", acquisition_32 - acquisition_8));

        // out of range, clamped to 8 or 32
        lock_count_written(8'd20, 8'd20);
        lock_count_written(8'd7, 8'd8);
        lock_count_written(8'd0, 8'd8);
        lock_count_written(8'd33, 8'd32);
        lock_count_written(8'd64, 8'd32);
        lock_count_written(8'd255, 8'd32);
        lock_count_written(8'd3, 8'd8);
        cold_start(32, "lock count 3, clamped", 1'b0, 1'b0);
        check(last_entry_clean == 8, $sformatf("lock count 3: locks after 8 clean periods (%0d)", last_entry_clean));

        // A count lowered below a clean run under way locks on the next clean period. The write
        // lands on the second edge after clean_run reads 20 and the detector takes it on the third,
        // so the run is 23 long at lock.
        lock_count_written(8'd32, 8'd32);
        wide_forced = 1'b1;
        wait_state(CALIBRATE, 100, waited);
        wait_state(ACQUIRE, 2000, waited);
        periods(2);
        count_lowered = 1'b1;
        wide_forced   = 1'b0;
        for (int p = 0; p < 200 && clean_run < 20; p++)
            @(negedge ref_clk);
        check(state_now() == ACQUIRE && clean_run == 20, "lock count 32: no lock after 20 clean periods");
        lock_count_written(8'd10, 8'd10);
        wait_state(LOCKED, 10, waited);
        check(waited >= 0 && last_entry_clean == 23,
              $sformatf("lock count lowered to 10 after 20 clean periods: locks on the next (%0d)", last_entry_clean));
        periods(2);
        count_lowered = 1'b0;

        lock_count_written(8'd32, 8'd32);
    endtask

    task automatic test_trim_fail();
        // line A too long even at code 63
        cell0_a = 5.6 + 0.05 * 63;
        cold_start(32, "line A too long at code 63", 1'b0, 1'b1);
        check(ta == 6'd63, "line A too long: ends at 63");
        cell0_a = 6.6;

        // line B too short even at code 0
        cell0_b = 4.5;
        cold_start(32, "line B too short at code 0", 1'b0, 1'b1);
        check(tb == 6'd0, "line B too short: ends at 0");
        cell0_b = 6.8;

        // line A near two periods at every code
        cell0_a = 12.0;
        step_a  = 4.5 / 63.0;
        cold_start(32, "line A near two periods", 1'b0, 1'b1);
        cell0_a = 6.6;
        step_a  = 0.05;

        // Line A spans two periods down to 0.7 T. Tap 8 alone would settle at 2 T, tap 3 must
        // steer it to T.
        cell0_a = 12.0;
        step_a  = 8.5 / 63.0;
        cold_start(32, "line A from 2.4 T to 0.7 T", 1'b0, 1'b0);
        check(trimmed_within_step(1'b0, int'(ta)), "line A from 2.4 T to 0.7 T: trimmed to T, not 2 T");
        cell0_a = 6.6;
        step_a  = 0.05;
    endtask

    task automatic test_band_fail();
        // top band 8% slow at N = 32
        ring_scale = 800.0e6 / 1.08 / band_hz(15);
        cold_start(32, "target 8% above band 15", 1'b0, 1'b0);
        check(band == 4'd15, "target 8% above band 15: band 15 kept");

        ring_scale = 1.0;
        ring_scale = 800.0e6 / 1.20 / band_hz(15);
        cold_start(32, "target 20% above band 15", 1'b1, 1'b0);
        check(band == 4'd15, "target 20% above band 15: band 15 kept");

        ring_scale = 1.0;
        ring_scale = 400.0e6 * 1.08 / band_hz(0);
        cold_start(16, "target 8% below band 0", 1'b0, 1'b0);
        check(band == 4'd0, "target 8% below band 0: band 0 kept");

        ring_scale = 1.0;
        ring_scale = 400.0e6 * 1.20 / band_hz(0);
        cold_start(16, "target 20% below band 0", 1'b1, 1'b0);
        check(band == 4'd0, "target 20% below band 0: band 0 kept");

        // At the edges of the 12% rule a band's count is exact, because its window then holds a
        // whole number of div periods. A count only bounds the band within one count either side,
        // so 28 and 36 (a band that may be under 12% off) pass, and 27 and 37 fail.
        ring_scale = 1.0;
        ring_scale = 28.0 * F_REF / band_hz(15);
        cold_start(32, "band 15 at a count of 28", 1'b0, 1'b0);
        check(band == 4'd15 && dut.count == 8'd28, "band 15 at a count of 28: kept");

        ring_scale = 1.0;
        ring_scale = 27.0 * F_REF / band_hz(15);
        cold_start(32, "band 15 at a count of 27", 1'b1, 1'b0);
        check(band == 4'd15 && dut.count == 8'd27, "band 15 at a count of 27: kept");

        ring_scale = 1.0;
        ring_scale = 36.0 / 32.0 * 16.0 * F_REF / band_hz(0);
        cold_start(16, "band 0 at a count of 36", 1'b0, 1'b0);
        check(band == 4'd0 && dut.count == 8'd36, "band 0 at a count of 36: kept");

        ring_scale = 1.0;
        ring_scale = 37.0 / 32.0 * 16.0 * F_REF / band_hz(0);
        cold_start(16, "band 0 at a count of 37", 1'b1, 1'b0);
        check(band == 4'd0 && dut.count == 8'd37, "band 0 at a count of 37: kept");
        ring_scale = 1.0;
    endtask

    task automatic test_forced();
        int waited;
        bit held;

        write_reg(4'd1, 8'h06);
        vctl = 0.0;
        write_reg(4'd0, 8'd20);
        write_reg(4'd2, 8'd5);
        write_reg(4'd3, 8'd20);
        write_reg(4'd4, 8'd40);
        write_reg(4'd1, 8'h1F);

        held = 1'b0;
        for (int p = 0; p < 400 && state_now() != LOCKED; p++) begin
            @(negedge ref_clk);
            held |= hold || state_now() == CALIBRATE;
        end
        check(!held, "band and trims forced: no hold, no calibration");
        check(state_now() == LOCKED && band == 4'd5 && ta == 6'd20 && tb == 6'd40,
              "band and trims forced: locks on the forced settings");

        // band forced alone: the trim still runs under hold
        vctl = 0.0;
        write_reg(4'd1, 8'h0F);
        write_reg(4'd1, 8'h8F);
        periods(2);
        check(state_now() == CALIBRATE && hold && off && trim_a && band == 4'd5,
              "band forced alone: trim under hold");
        wait_state(LOCKED, 2000, waited);
        check(waited >= 0 && band == 4'd5 && trimmed_within_step(1'b0, int'(ta))
              && trimmed_within_step(1'b1, int'(tb)), "band forced alone: trims and locks");
    endtask

    task automatic test_disable();
        write_reg(4'd1, 8'h06);
        periods(2);
        check(state_now() == IDLE && off && !hold && !ppm && !pr && !locked && code == 6'd20,
              "disable: idle, pump off, code N");
    endtask

    initial begin
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        periods(3);
        watching = 1'b1;

        test_reset_values();
        test_cold_starts();
        test_refused_ratio();
        test_unused_addresses();
        test_loss_of_lock();
        test_lock_count();
        test_trim_fail();
        test_band_fail();
        test_forced();
        test_disable();

        check(wrapper_mismatches == 0, $sformatf("cosim_top follows pll_logic (%0d mismatches)", wrapper_mismatches));
        check(pump_on_in_trim == 0, $sformatf("pump off and hold during trim (%0d periods not)", pump_on_in_trim));
        check(count_unsettled == 0, $sformatf("counting only with vctl within 20 mV of vhold (%0d periods not)", count_unsettled));
        check(both_lines == 0, "one line under trim at a time");
        check(code_wrong == 0, $sformatf("code N, or N/2 only with PR (%0d periods not)", code_wrong));
        check(modulation_unlocked == 0, $sformatf("PPM and PR only when locked (%0d periods not)", modulation_unlocked));
        check(modulation_after_fail == 0, "PPM and PR never after trim_fail");
        check(m_wrong == 0, "m = N/2 always");
        check(lock_entries_wrong == 0, $sformatf("lock after exactly lock_count clean periods (%0d entries not)", lock_entries_wrong));
        check(lock_losses_wrong == 0, $sformatf("lock lost exactly when wide is seen in 2 periods of 4 (%0d periods not)", lock_losses_wrong));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #5ms;
        $display("FAIL testbench timed out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
