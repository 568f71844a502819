// lavssc_model_run: the blocks bench's run of the model (benches/parts/model.py).
// From reset: CTRL.start (and CTRL.spread_en with +spread=1) written over APB, then the model
// runs until lock or +lock_max reference cycles, and +after more cycles once locked. Every
// reference cycle from reset on is one line of +trace=FILE, taken at ref's rising edge:
//   k (from time 0)  t_s  vco_cycles  vctrl  vcp  band  p  lock  cal  en
// and the run ends with `reset_k = K0` (the line at which reset was released) and
// `lock_cycles = K` (ref cycles from there to lock rising, -1 if lock never rose) on stdout.
// Counts, not times, end it.
`timescale 1ns / 1ps

module lavssc_model_run;
    logic        rst_n = 0, psel = 0, penable = 0, pwrite = 0;
    logic [7:0]  paddr = 0;
    logic [31:0] pwdata = 0, prdata;
    logic        pready, ref_clk, div_clk, lock, cal_fail, cal, en, pd, chop;
    logic [2:0]  band;
    logic [1:0]  icp;
    logic [3:0]  p;
    logic [5:0]  trim;
    real         t_s, vcp_v, vctrl_v, nz_v, f_vco_hz, vco_cycles;

    lavssc_model u_model (
        .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .ref_clk,
        .vco_df_hz(0.0), .loop_open(1'b0), .dcc_err_pct(0.0), .dcc_lsb_pct(0.1),
        .dcc_off_int_pct(0.0), .dcc_off_cmp_pct(0.0),
        .t_s, .vcp_v, .vctrl_v, .nz_v, .f_vco_hz, .vco_cycles, .div_clk,
        .lock, .cal_fail, .cal, .en, .pd, .chop, .band, .icp, .p, .trim);

    task automatic apb_write(input logic [7:0] a, input logic [31:0] d);
        @(negedge ref_clk); psel = 1; pwrite = 1; paddr = a; pwdata = d;
        @(negedge ref_clk); penable = 1;
        @(negedge ref_clk); psel = 0; penable = 0; pwrite = 0;
    endtask

    int    lock_max, after, spread, fd, k0, k_lock;
    int    k = 0;          // reference cycles since time 0
    string trace;

    always @(posedge ref_clk) begin
        if (fd != 0)
            $fwrite(fd, "%0d %.12e %.9f %.6f %.6f %0d %0d %0d %0d %0d\n", k, t_s, vco_cycles,
                    vctrl_v, vcp_v, band, p, lock, cal, en);
        k++;
    end

    initial begin
        fd = 0;
        if (!$value$plusargs("lock_max=%d", lock_max)) lock_max = 4000;
        if (!$value$plusargs("after=%d", after)) after = 0;
        if (!$value$plusargs("spread=%d", spread)) spread = 0;
        if (!$value$plusargs("trace=%s", trace)) $fatal(1, "lavssc_model_run: no +trace=FILE");
        fd = $fopen(trace, "w");
        if (fd == 0) $fatal(1, "lavssc_model_run: cannot write %s", trace);
        repeat (5) @(posedge ref_clk);
        rst_n = 1;
        k0 = k;
        apb_write(8'h00, {30'd0, spread[0], 1'b1});
        k_lock = -1;
        while (k - k0 < lock_max) begin
            @(posedge ref_clk);
            if (lock) begin k_lock = k - k0; break; end
        end
        $display("reset_k = %0d", k0);
        $display("lock_cycles = %0d", k_lock);
        $display("lock_band = %0d", band);
        $display("lock_vctrl_v = %.6f", vctrl_v);
        $display("cal_fail = %0d", cal_fail);
        if (k_lock >= 0) repeat (after) @(posedge ref_clk);
        $fclose(fd);
        fd = 0;
        $finish;
    end
endmodule
