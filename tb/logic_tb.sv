// logic_tb: the logic bench's cases (bench `logic`, benches/parts/logic.py). The RTL's top,
// lavssc_ctrl, runs unchanged inside the real-number model (model/lavssc_model.sv), whose
// parameters come from a corner's table (tests/cases/model_params_CORNER.txt, written by the
// blocks bench's model part), so every loop closes through the model's PFD, pump, filter, VCO
// and MMD. Verilator with --assert: the RTL's SVA are live in every case.
//
// One case a run, chosen by +case=NAME; the bench runs each in its own process from reset.
//   lock      lock from reset, spread off: band nearest 2.394 GHz (by +near=, the table's band
//             nearest at vdd/2), lock within 20 us, N exactly 24, vctrl inside 0.4-1.3 V
//   far       no band within reach: the VCO 200 MHz below its table; CAL_FAIL from the search,
//             lock never claimed (DR-2)
//   reach     the chosen band cannot reach: the VCO moves +150 MHz when cal falls; ACQ times out,
//             the neighbour is tried, then CAL_FAIL, lock never claimed (DR-2)
//   dr7       the VCO 20 MHz fast (2.42 GHz) with the loop opened once en rises: no lock (DR-7)
//   mid       the target midway between two band centres (+df= from the bench), spread on:
//             vctrl over two spread periods stays inside 0.4-1.3 V, its excursion printed (DR-1)
//   nearest   a table whose nearest band is not in the search's last pair (the bench writes it:
//             +near= is that band): the chosen band is the nearest (second review, case 1)
//   spread    spread on: moduli 22..25 and their mean over 3,200 cycles; off: the ratio back to
//             exactly 24, the MASH's accumulators clear (second review, case 2)
//   relock    auto-relock on, 12 us after the claim the loop opened and the VCO moved 60 MHz: loss of lock flagged,
//             then the loop closed: a new search and lock; the sticky flag cleared by writing 1
//   regs      reset values, writes and reads of every register, unused addresses, STATUS in
//             lock, band and icp overrides, trim override, start = 0 back to RESET
//   trim      the corrector's stand-in comparator in the model with planted offsets (+oi= the
//             integrator's, +oc= the comparator's, % of duty): +split=0, the readings agree at
//             the first step and the duty error left is within the comparator's offset plus one
//             step; +split=1, |oi| under |oc|, they disagree at the first step and the search
//             ends at mid-code (DR-8)
//   pinned    the VCO held 4 MHz from 2.4 GHz (the loop opened once en rises, as a band pinned at
//             the end of its reach): the specified 64-cycle criterion claims lock and loses it;
//             the loss so soon after the claim must lead to the neighbour and then CAL_FAIL (failure note "lock_det: a slow slip passes the 64-cycle criterion"); printed
//             as a listed miss, never as a pass
// Every wait is a count of reference cycles. Prints `FAIL: ...` for each failed check, figures
// as `name = value`, and ends with `failures = N`.
`timescale 1ns / 1ps

module logic_tb;
    logic        rst_n = 0, psel = 0, penable = 0, pwrite = 0;
    logic [7:0]  paddr = 0;
    logic [31:0] pwdata = 0, prdata;
    logic        pready, ref_clk, div_clk, lock, cal_fail, cal, en, pd, chop;
    logic [2:0]  band;
    logic [1:0]  icp;
    logic [3:0]  p;
    logic [5:0]  trim;
    real         t_s, vcp_v, vctrl_v, nz_v, f_vco_hz, vco_cycles;
    real         vco_df = 0.0;
    logic        loop_open = 0;
    real         oi = 0.0, oc = 0.0;
    localparam real LSB = 0.13;        // % of duty a trim step (circuits/dcc.spice, tt)

    lavssc_model u_model (
        .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .ref_clk,
        .vco_df_hz(vco_df), .loop_open, .dcc_err_pct(0.0), .dcc_lsb_pct(LSB),
        .dcc_off_int_pct(oi), .dcc_off_cmp_pct(oc),
        .t_s, .vcp_v, .vctrl_v, .nz_v, .f_vco_hz, .vco_cycles, .div_clk,
        .lock, .cal_fail, .cal, .en, .pd, .chop, .band, .icp, .p, .trim);

    int failures = 0;
    int misses = 0;
    task automatic fail(input string what);
        failures++;
        $display("FAIL: %s (at %.3f us)", what, t_s * 1e6);
    endtask

    // ---------------- APB ----------------
    task automatic apb_write(input logic [7:0] a, input logic [31:0] d);
        @(negedge ref_clk); psel = 1; pwrite = 1; paddr = a; pwdata = d;
        @(negedge ref_clk); penable = 1;
        @(negedge ref_clk); psel = 0; penable = 0; pwrite = 0;
    endtask

    task automatic apb_read(input logic [7:0] a, output logic [31:0] d);
        @(negedge ref_clk); psel = 1; pwrite = 0; paddr = a;
        @(negedge ref_clk); penable = 1;
        @(posedge ref_clk); d = prdata;
        @(negedge ref_clk); psel = 0; penable = 0;
    endtask

    // ---------------- watches ----------------
    int  k = 0;                        // reference cycles since reset was released
    bit  lock_seen = 0;
    bit  trace_vctrl = 0;
    real vmin = 10.0, vmax = -10.0;
    always @(posedge ref_clk) begin
        if (rst_n) k++;
        if (lock) lock_seen = 1;
        if (lock && cal_fail) fail("lock claimed with cal_fail");
        if (cal && en) fail("en with cal");
        if (trace_vctrl) begin
            if (vctrl_v < vmin) vmin = vctrl_v;
            if (vctrl_v > vmax) vmax = vctrl_v;
        end
    end

    // the band codes tried while cal = 1, in order (a repeat of the last is not a new trial)
    int trials[$];
    always @(posedge ref_clk)
        if (cal && !pd && (trials.size() == 0 || trials[$] != int'(band))) trials.push_back(int'(band));

    // wait until cond() or n reference cycles; returns the cycles waited
    task automatic wait_lock_or_fail(input int n, output int took);
        took = 0;
        while (!(lock || cal_fail) && took < n) begin @(posedge ref_clk); took++; end
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge ref_clk);
    endtask

    task automatic start(input logic [31:0] ctrl);
        rst_n = 0;
        cycles(5);
        rst_n = 1;
        k = 0;
        apb_write(8'h00, ctrl);
    endtask

    // en within n reference cycles, else a failed check
    task automatic wait_en(input int n, input string what);
        int c = 0;
        while (!en && c < n) begin @(posedge ref_clk); c++; end
        if (!en) fail({what, ": en never rose"});
    endtask

    function automatic string trial_list();
        string s = "";
        foreach (trials[i]) s = {s, $sformatf("%0d ", trials[i])};
        return s;
    endfunction

    // ---------------- cases ----------------
    string which;
    int    near, took, n, nsum, n22, n25, pulses;
    real   df, t0;
    logic [31:0] d;

    initial begin
        if (!$value$plusargs("case=%s", which)) $fatal(1, "logic_tb: no +case=NAME");
        if (!$value$plusargs("near=%d", near)) near = -1;
        if (!$value$plusargs("df=%f", df)) df = 0.0;
        if (!$value$plusargs("oi=%f", oi)) oi = 0.0;
        if (!$value$plusargs("oc=%f", oc)) oc = 0.0;
        cycles(2);

        case (which)
        "lock": begin
            start(32'h1);
            wait_lock_or_fail(2000, took);
            $display("lock_time_us = %.3f", took / 100.0);
            $display("band = %0d", band);
            $display("trials = %s", trial_list());
            if (!lock) fail("no lock within 20 us");
            if (near >= 0 && int'(band) != near) fail($sformatf("band %0d, the table's nearest is %0d", band, near));
            cycles(500);
            $display("vctrl_v = %.4f", vctrl_v);
            if (!lock) fail("lock lost within 5 us of the claim");
            if (p != 4'd8) fail($sformatf("p = %0d with spread off", p));
            if (vctrl_v < 0.4 || vctrl_v > 1.3) fail("vctrl outside 0.4-1.3 V in lock");
            apb_read(8'h14, d);
            if (d[0] != 1'b1 || d[19:16] != 4'd4 || d[6:4] != band) fail($sformatf("STATUS %h in lock", d));
        end

        "far": begin
            vco_df = -200e6;
            start(32'h1);
            wait_lock_or_fail(3000, took);
            cycles(2000);
            apb_read(8'h14, d);
            $display("cal_fail_after_us = %.2f", took / 100.0);
            $display("trials = %s", trial_list());
            $display("cal_fail_flagged = %0d", (cal_fail && !lock_seen && d[2] && d[19:16] == 4'd5) ? 1 : 0);
            if (!cal_fail || lock_seen) fail("far: CAL_FAIL and no lock expected");
            if (d[2] != 1'b1 || d[0] || d[19:16] != 4'd5) fail($sformatf("far: STATUS %h", d));
        end

        "reach": begin
            start(32'h1);
            wait_en(3000, "reach");           // the search has chosen; the VCO moves
            vco_df = 150e6;
            wait_lock_or_fail(4000, took);
            cycles(1000);
            apb_read(8'h14, d);
            $display("cal_fail_after_us = %.2f", k / 100.0);
            $display("trials = %s", trial_list());
            $display("cal_fail_flagged = %0d", (cal_fail && !lock_seen && d[2] && d[19:16] == 4'd5) ? 1 : 0);
            if (!cal_fail || lock_seen) fail("reach: CAL_FAIL after the retry and no lock expected");
        end

        "dr7": begin
            start(32'h1);
            wait_en(3000, "dr7");
            loop_open = 1;
            vco_df = 2.42e9 - (f_vco_hz - vco_df);
            cycles(2);
            $display("f_vco_hz = %.6e", f_vco_hz);
            $display("band = %0d", band);
            cycles(4000);                      // the ACQ time-out, the retry on the neighbour, CAL_FAIL
            $display("cal_fail = %0d", cal_fail);
            $display("lock_seen = %0d", lock_seen);
            if (lock_seen) fail("DR-7: lock claimed with the VCO 20 MHz fast and the loop open");
        end

        "mid": begin
            vco_df = df;
            start(32'h3);
            wait_lock_or_fail(2000, took);
            if (!lock) fail("mid: no lock within 20 us");
            cycles(400);
            trace_vctrl = 1;
            cycles(6400);                      // two spread periods
            trace_vctrl = 0;
            $display("band = %0d", band);
            $display("vctrl_min_v = %.4f", vmin);
            $display("vctrl_max_v = %.4f", vmax);
            $display("vctrl_excursion_v = %.4f", vmax - vmin);
            if (vmin < 0.4 || vmax > 1.3) fail("mid: vctrl outside 0.4-1.3 V while spreading");
            if (!lock) fail("mid: lock lost while spreading");
        end

        "nearest": begin
            start(32'h1);
            wait_lock_or_fail(2000, took);
            $display("band = %0d", band);
            $display("trials = %s", trial_list());
            if (!lock) fail("nearest: no lock");
            if (int'(band) != near) fail($sformatf("nearest: band %0d, %0d expected", band, near));
            if (trials.size() >= 2 && (trials[$] == near || trials[$ - 1] == near))
                fail("nearest: the case did not arise (the nearest band is in the last pair)");
        end

        "spread": begin
            start(32'h3);
            wait_lock_or_fail(2000, took);
            if (!lock) fail("spread: no lock");
            n = 0;
            while (!u_model.u_ctrl.spread && n < 1000) begin @(posedge ref_clk); n++; end
            if (!u_model.u_ctrl.spread) fail("spread: the triangle did not start within 1,000 cycles");
            n22 = 0; n25 = 0; nsum = 0; pulses = 0;
            for (n = 0; n < 3200; n++) begin
                @(posedge div_clk); #0.1;
                if (p < 4'd6 || p > 4'd9) pulses++;
                n22 += (p == 4'd6); n25 += (p == 4'd9);
                nsum += 16 + int'(p);
            end
            if (pulses != 0) fail($sformatf("spread: a modulus outside 22..25 in %0d of 3,200 cycles", pulses));
            $display("spread_mean_n = %.5f", nsum / 3200.0);
            $display("spread_n22 = %0d", n22);
            $display("spread_n25 = %0d", n25);
            if (nsum / 3200.0 < 23.93 || nsum / 3200.0 > 23.95) fail("spread: mean N outside 23.93-23.95");
            if (n22 == 0 || n25 == 0) fail("spread: 22 or 25 never taken");
            apb_write(8'h00, 32'h1);
            n = 0;
            while (u_model.u_ctrl.spread && n < 4000) begin @(posedge div_clk); n++; end
            $display("spread_off_after_cycles = %0d", n);
            if (u_model.u_ctrl.spread) fail("spread off: the triangle did not end within 4,000 cycles");
            repeat (3) @(posedge div_clk);
            pulses = 0;
            for (n = 0; n < 20000; n++) begin
                @(posedge div_clk); #0.1;
                if (p != 4'd8) pulses++;
            end
            $display("spread_off_not24 = %0d", pulses);
            if (pulses != 0) fail("spread off: N left 24");
            if (u_model.u_ctrl.u_mash.acc1 != 0 || u_model.u_ctrl.u_mash.acc2 != 0)
                fail("spread off: the MASH's accumulators are not clear");
            if (!lock) fail("spread: lock lost");
        end

        "relock": begin
            start(32'h5);                      // start, auto_relock
            wait_lock_or_fail(2000, took);
            if (!lock) fail("relock: no first lock");
            cycles(1200);                      // past SOON_CYC: a loss now is a real one
            loop_open = 1;
            vco_df = 60e6;
            n = 0;
            while (lock && n < 1000) begin @(posedge ref_clk); n++; end
            $display("loss_after_cycles = %0d", n);
            if (lock) fail("relock: lock not lost with the loop open and the VCO 60 MHz off");
            apb_read(8'h14, d);
            if (!d[1]) fail("relock: STATUS.loss_of_lock not set");
            loop_open = 0;
            wait_lock_or_fail(4000, took);
            $display("relock_us = %.2f", took / 100.0);
            $display("band = %0d", band);       // a new search: the VCO is still 60 MHz off
            if (!lock) fail("relock: no relock within 40 us");
            apb_write(8'h14, 32'h2);
            apb_read(8'h14, d);
            if (d[1]) fail("relock: loss_of_lock not cleared by writing 1");
        end

        "regs": begin
            rst_n = 0; cycles(5); rst_n = 1;
            apb_read(8'h00, d); if (d != 32'h0)      fail($sformatf("CTRL reset %h", d));
            apb_read(8'h04, d); if (d != 32'hFFFFFF) fail($sformatf("FRAC_NOM reset %h", d));
            apb_read(8'h08, d); if (d != 32'h0)      fail($sformatf("BAND_OVR reset %h", d));
            apb_read(8'h0C, d); if (d != 32'h1)      fail($sformatf("ICP_OVR reset %h", d));
            apb_read(8'h10, d); if (d != 32'h20)     fail($sformatf("TRIM_OVR reset %h", d));
            apb_read(8'h14, d); if (d[19:16] != 4'd0 || d[2:0] != 3'd0) fail($sformatf("STATUS reset %h", d));
            apb_write(8'h04, 32'hFF123456); apb_read(8'h04, d);
            if (d != 32'h123456) fail($sformatf("FRAC_NOM write/read %h", d));
            apb_write(8'h04, 32'hFFFFFF);
            apb_write(8'h08, 32'hFFFFFFF5); apb_read(8'h08, d); if (d != 32'h5)  fail($sformatf("BAND_OVR %h", d));
            apb_write(8'h0C, 32'hFFFFFFF2); apb_read(8'h0C, d); if (d != 32'h2)  fail($sformatf("ICP_OVR %h", d));
            apb_write(8'h10, 32'hFFFFFF2A); apb_read(8'h10, d); if (d != 32'h2A) fail($sformatf("TRIM_OVR %h", d));
            apb_write(8'h1C, 32'hFFFFFFFF); apb_read(8'h1C, d); if (d != 32'h0)  fail($sformatf("unused 0x1C reads %h", d));
            apb_read(8'hFC, d); if (d != 32'h0) fail($sformatf("unused 0xFC reads %h", d));
            // band 4 and icp 11 forced: lock on them
            apb_write(8'h08, 32'h4); apb_write(8'h0C, 32'h3);
            apb_write(8'h00, 32'h19);          // start, band_ovr, icp_ovr
            k = 0;
            wait_lock_or_fail(2000, took);
            $display("override_lock_us = %.2f", took / 100.0);
            if (!lock || band != 3'd4 || icp != 2'd3) fail($sformatf("overrides: lock %0d band %0d icp %0d", lock, band, icp));
            foreach (trials[i]) if (trials[i] != 4) fail($sformatf("overrides: band %0d tried with band_ovr", trials[i]));
            apb_read(8'h14, d);
            if (d[0] != 1'b1 || d[6:4] != 3'd4 || d[19:16] != 4'd4) fail($sformatf("STATUS in lock %h", d));
            apb_write(8'h00, 32'h39);          // and trim_ovr: trim = TRIM_OVR
            cycles(10);
            if (trim != 6'h2A || chop) fail($sformatf("trim override: trim %h chop %0d", trim, chop));
            apb_read(8'h14, d);
            if (d[13:8] != 6'h2A) fail($sformatf("STATUS trim %h", d[13:8]));
            apb_write(8'h00, 32'h0);
            cycles(10);
            apb_read(8'h14, d);
            if (!pd || lock || en || d[19:16] != 4'd0) fail($sformatf("start = 0: RESET expected (STATUS %h)", d));
        end

        "trim": begin
            if (!$value$plusargs("split=%d", n)) $fatal(1, "logic_tb: trim needs +split=0|1");
            start(32'h1);
            wait_lock_or_fail(2000, took);
            if (!lock) fail("trim: no lock");
            nsum = 0;
            while (!u_model.u_ctrl.trim_done && nsum < 20000) begin @(posedge ref_clk); nsum++; end
            apb_read(8'h18, d);
            df = oi + (real'(trim) - 32.0) * LSB;        // the duty error the trim leaves
            $display("trim_code = %0d", trim);
            $display("trim_residual_pct = %.3f", df);
            $display("trim_split = %0d", d[17]);
            $display("trim_cycles = %0d", nsum);
            if (!d[16]) fail("trim: the search did not end within 20,000 cycles");
            if (chop) fail("trim: chop left at 1");
            if (n == 0 && (df > (oc > 0 ? oc : -oc) + LSB || df < -(oc > 0 ? oc : -oc) - LSB))
                fail("trim: residual over the comparator's offset plus one step");
            if (n == 0 && trim == 6'b100000)
                fail("trim: the search ended at mid-code where the readings agree");
            if (n == 1 && (!d[17] || trim != 6'b100000))
                fail("trim: the readings disagree at the first step, so the search must end at mid-code");
        end

        "pinned": begin
            start(32'h5);                      // start, auto_relock
            wait_en(3000, "pinned");
            loop_open = 1;                     // the loop cannot move the VCO: as pinned
            vco_df = 2.404e9 - (f_vco_hz - vco_df);
            wait_lock_or_fail(3000, took);
            n = 0;
            if (lock) while (lock && n < 1000) begin @(posedge ref_clk); n++; end
            $display("f_vco_hz = %.6e", f_vco_hz);
            if (lock_seen) begin
                misses++;
                $display("MISS (listed): the VCO held %.1f MHz off 2.4 GHz: lock claimed %.2f us after start, lost %.2f us later",
                         (f_vco_hz - 2.4e9) / 1e6, k / 100.0 - n / 100.0, n / 100.0);
            end else
                $display("pinned: no lock claimed");
            // the loss so soon after the claim is a false claim: the neighbour, then CAL_FAIL
            // (with the loop still open, the neighbour cannot lock either)
            wait_lock_or_fail(3000, took);
            while (!cal_fail && took < 6000) begin @(posedge ref_clk); took++; end
            $display("cal_fail = %0d", cal_fail);
            $display("trials = %s", trial_list());
            if (!cal_fail) fail("pinned: no CAL_FAIL after a lock lost soon after its claim");
        end

        default: $fatal(1, "logic_tb: no case %s", which);
        endcase

        $display("misses = %0d", misses);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
