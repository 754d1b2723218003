// cosim_top for the band-search run, which also writes what calibration decided to logic.txt and
// each count window's band and count to windows.txt

`timescale 1ns/1ps

module cosim_band (
    input  logic [18:0] d_in,
    output logic [31:0] d_out
);

    cosim_top u_top (
        .d_in  (d_in),
        .d_out (d_out)
    );

    integer file;
    integer windows;
    logic   band_reported;
    logic   trim_reported;

    initial begin
        file          = $fopen("logic.txt", "w");
        windows       = $fopen("windows.txt", "w");
        band_reported = 1'b0;
        trim_reported = 1'b0;
    end

    // The results are read on the edge after done rises, when count and the codes have settled.
    // The file is flushed at once, because ngspice ends the Icarus run without closing it.
    always @(posedge u_top.u_logic.ref_clk) begin
        if (u_top.u_logic.calibrating && !u_top.u_logic.start && u_top.u_logic.u_band_search.phase == 2'd2
            && u_top.u_logic.u_band_search.timer == 7'd0) begin
            $fdisplay(windows, "%0d %0d", u_top.u_logic.u_band_search.band,
                      u_top.u_logic.u_band_search.window_count);
            $fflush(windows);
        end
        if (u_top.u_logic.band_done && !band_reported) begin
            $fdisplay(file, "band = %0d", u_top.u_logic.searched_band);
            $fdisplay(file, "count = %0d", u_top.u_logic.count);
            $fdisplay(file, "band_fail = %0d", u_top.u_logic.search_fail);
            $fflush(file);
        end
        if (u_top.u_logic.trim_done && !trim_reported) begin
            $fdisplay(file, "trim_a = %0d", u_top.u_logic.trimmed_a);
            $fdisplay(file, "trim_b = %0d", u_top.u_logic.trimmed_b);
            $fdisplay(file, "trim_fail = %0d", u_top.u_logic.trim_failed);
            $fflush(file);
        end
        band_reported <= u_top.u_logic.band_done;
        trim_reported <= u_top.u_logic.trim_done;
    end

endmodule
