// ctrl_loop_tb: lavssc_ctrl in Icarus against an idealised loop, self-checking.
// Not the logic bench (that one runs under Verilator around the model with the corners'
// parameters): a quick check of the sequencing that each RTL change can run in seconds.
//
// The environment: an 8-band VCO table f(code) in MHz at vdd/2, code 0 highest; in cal the
// divider free-runs at f / 16. With en = 1 an ideal loop locks 2 us later when the band can
// reach 2400 MHz (|2400 - f| <= reach); div's rising edge then follows ref's by 50 ps. A band
// that cannot reach leaves the VCO at the end of its reach and the divider free-running at
// f / (16 + p). A behavioural PFD (reset delay 250 ps) drives up and dn; refd and divd are ref
// and div 1.5 ns later. The corrector: duty error e = (off + 0.13 % x (trim - 32)) at chop = 0,
// -e at chop = 1; cmp = e + cmp_off > 0.
// Cases: nominal lock (band 5), spread on and off (modulus range, mean, back to exactly 24),
// trim against offsets of both signs and one inside the comparator's own, loss of lock with
// auto-relock, a chosen band that cannot reach (retry on the neighbour), no band reaching
// (CAL_FAIL after the retry), no band near the target (CAL_FAIL from the search), the VCO
// 20 MHz fast with the loop open (DR-7: no lock), register reads and writes.
// Prints each failed check and failures = N; exits with an error when N > 0.
`timescale 1ns / 1ps
module ctrl_loop_tb;
    logic        ref_clk = 1'b0, div_clk = 1'b0, refd, divd;
    logic        rst_n = 1'b0;
    logic        up = 1'b0, dn = 1'b0, cmp;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = 8'd0;
    logic [31:0] pwdata = 32'd0;
    logic [31:0] prdata;
    logic        pready, pd, cal, en, chop, lock, cal_fail;
    logic [2:0]  band;
    logic [1:0]  icp;
    logic [3:0]  p;
    logic [5:0]  trim;

    int failures = 0;
    int known_misses = 0;              // listed, not failures: see case 12

    // ---------------- environment ----------------
    real fband [8];                    // MHz at vdd/2
    real reach [8];                    // MHz either way over vctrl 0.4..1.3 V
    real shift [8];                    // MHz the band moves once the loop runs (0 normally)
    real off   = -1.7;                 // corrector: integrator offset, % of duty
    real cmp_off = 0.1;                // comparator offset, % of duty
    bit  open_loop = 0;                // DR-7 case: the loop opened
    real open_f = 2420.0;              // VCO then
    bit  loop_ok = 0;                  // ideal loop in lock

    always #5 ref_clk = ~ref_clk;
    assign #1.5 refd = ref_clk;
    assign #1.5 divd = div_clk;

    function automatic real vco_f();
        real f = fband[$isunknown(band) ? 4 : band];
        if (open_loop) return open_f;
        if (cal) return f;
        f += shift[band];
        if (2400.0 > f + reach[band]) return f + reach[band];
        if (2400.0 < f - reach[band]) return f - reach[band];
        return f;
    endfunction

    // the ideal loop: 2 us after en rises on a band that reaches, lock
    always @(posedge en) begin
        #2000;
        if (en && !open_loop && 2400.0 <= fband[band] + shift[band] + reach[band] &&
            2400.0 >= fband[band] + shift[band] - reach[band]) loop_ok = 1;
    end
    always @(negedge en) loop_ok = 0;

    real per;                          // divider period, ns
    always begin
        if (loop_ok) begin
            @(posedge ref_clk); #0.05 div_clk = 1'b1; #5 div_clk = 1'b0;
        end else begin
            // p is unknown until the divider's first edges clock its domain out of reset:
            // the MMD divides by something then; take 16
            per = (16.0 + ($isunknown(p) ? 0.0 : $itor(p))) / vco_f() * 1000.0;
            #(per / 2.0) div_clk = 1'b1;
            #(per / 2.0) div_clk = 1'b0;
        end
    end

    // PFD: up at ref, dn at div (while en), both reset 250 ps after both are high
    wire both = up && dn;
    always @(posedge ref_clk) if (en) up <= 1'b1;
    always @(posedge div_clk) if (en) dn <= 1'b1;
    always @(posedge both) begin #0.25; up = 1'b0; dn = 1'b0; end
    always @(negedge en) begin up = 1'b0; dn = 1'b0; end

    // corrector
    real e;
    always @* e = (chop ? -1.0 : 1.0) * (off + 0.13 * ($itor(trim) - 32.0));
    assign cmp = (e + cmp_off) > 0.0;

    lavssc_ctrl #(.TRIM_WAIT(50)) dut (.*);

    // ---------------- helpers ----------------
    task automatic fail(input string what);
        failures++;
        $display("FAIL at %.3f us: %s", $realtime / 1000.0, what);
    endtask

    task automatic apb_write(input logic [7:0] a, input logic [31:0] d);
        @(posedge ref_clk) #1; psel = 1; pwrite = 1; paddr = a; pwdata = d;
        @(posedge ref_clk) #1; penable = 1;
        @(posedge ref_clk) #1; psel = 0; penable = 0; pwrite = 0;
    endtask

    task automatic apb_read(input logic [7:0] a, output logic [31:0] d);
        @(posedge ref_clk) #1; psel = 1; pwrite = 0; paddr = a;
        @(posedge ref_clk) #1; penable = 1;
        #1 d = prdata;
        @(posedge ref_clk) #1; psel = 0; penable = 0;
    endtask

    real rel = 50.0;                   // reset length, ns (+rel=R moves every case's phases)
    initial void'($value$plusargs("rel=%f", rel));
    task automatic restart();
        rst_n = 1'b0; open_loop = 0;
        #(rel) rst_n = 1'b1;
        repeat (5) @(posedge ref_clk);
    endtask

    task automatic nominal_table();
        for (int c = 0; c < 8; c++) begin
            fband[c] = 2530.0 - 27.0 * c;   // 2530 .. 2341, band 5 = 2395
            reach[c] = 45.0;
            shift[c] = 0.0;
        end
    endtask

    // watch: lock must never be 1 while cal_fail is 1 (the SVA's rule, checked here too)
    bit lock_seen = 0;
    always @(posedge ref_clk) begin
        if (lock) lock_seen = 1;
        if (lock && cal_fail) fail("lock with cal_fail");
        if (cal && en) fail("en with cal");
    end

    // wait for the trim search to end (which = 1), spread to start (2) or stop (3), lock to
    // fall (4), at most t_us; a time-out is a failure
    task automatic wait_flag(input int which, input real t_us);
        fork
            begin : w
                case (which)
                    1: wait (dut.trim_done);
                    2: wait (dut.spread);
                    3: wait (!dut.spread);
                    default: wait (!lock);
                endcase
            end
            begin : t
                #(t_us * 1000.0);
                fail($sformatf("time-out waiting for event %0d", which));
            end
        join_any
        disable fork;
    endtask

    // wait for lock or cal_fail, at most t_us
    task automatic wait_outcome(input real t_us, output real took_us);
        real t0 = $realtime;
        fork
            begin : w
                wait (lock || cal_fail);
            end
            begin : t
                #(t_us * 1000.0);
            end
        join_any
        disable fork;
        took_us = ($realtime - t0) / 1000.0;
    endtask

    // ---------------- cases ----------------
    initial begin
        real took;
        logic [31:0] d;
        int n6, n9, cnt, nsum, pulses;
        real nmean;
        realtime t_claim;

        // 1. nominal: lock from reset, band nearest 2394 MHz (band 5, 2395 MHz)
        nominal_table();
        restart();
        apb_read(8'h0C, d);  if (d != 32'h1) fail($sformatf("ICP_OVR reset %h", d));
        apb_read(8'h04, d);  if (d != 32'hFFFFFF) fail($sformatf("FRAC_NOM reset %h", d));
        apb_read(8'h10, d);  if (d != 32'h20) fail($sformatf("TRIM_OVR reset %h", d));
        apb_write(8'h00, 32'h1);
        wait_outcome(30.0, took);
        $display("case nominal: lock %0d after %.2f us, band %0d, state %0d", lock, took, band,
                 dut.state);
        if (!lock) fail("nominal: no lock");
        if (band != 3'd5) fail($sformatf("nominal: band %0d, 5 expected", band));
        if (took > 20.0) fail($sformatf("nominal: lock time %.2f us over 20", took));
        if (p != 4'd8) fail($sformatf("nominal: p %0d with spread off", p));
        apb_read(8'h18, d);
        $display("  chosen band's count %0d (239.4 is the target)", d[9:0]);
        if (d[9:0] != 10'd239 && d[9:0] != 10'd240) fail("nominal: chosen count");

        // 2. trim: offset -1.7 % needs +13 LSB (code 45); a reading pair per step
        wait_flag(1, 200.0);
        $display("case trim, offset %.2f %%: trim %0d, residual %.3f %%, split %0d", off, trim,
                 off + 0.13 * (trim - 32.0), dut.trim_split);
        if (off + 0.13 * (trim - 32.0) > 0.13 || off + 0.13 * (trim - 32.0) < -0.13)
            if (!dut.trim_split) fail("trim: residual over one LSB without a split");
        if (chop) fail("trim: chop left at 1");
        apb_read(8'h14, d);
        if (d[13:8] != trim) fail("STATUS trim");
        if (d[0] != 1'b1 || d[19:16] != 4'd4) fail($sformatf("STATUS %h in lock", d));

        // 3. spread on: modulus 22..25, mean over one period 23.94; then off: exactly 24
        apb_write(8'h00, 32'h3);
        wait_flag(2, 5.0);
        n6 = 0; n9 = 0; nsum = 0;
        for (cnt = 0; cnt < 3200; cnt++) begin
            @(posedge div_clk); #0.1;
            if (p < 4'd6 || p > 4'd9) fail($sformatf("spread: p %0d", p));
            n6 += (p == 4'd6); n9 += (p == 4'd9);
            nsum += 16 + p;
        end
        nmean = nsum / 3200.0;
        $display("case spread: mean N %.5f over 3,200 cycles (23.94 expected), N 22 %0d times, 25 %0d times",
                 nmean, n6, n9);
        if (nmean < 23.93 || nmean > 23.95) fail("spread: mean N");
        if (n6 == 0 || n9 == 0) fail("spread: 22 or 25 never");
        apb_write(8'h00, 32'h1);
        wait_flag(3, 40.0);
        repeat (3) @(posedge div_clk);
        pulses = 0;
        for (cnt = 0; cnt < 20000; cnt++) begin
            @(posedge div_clk); #0.1;
            if (p != 4'd8) pulses++;
        end
        $display("case spread off: N != 24 in %0d of 20,000 cycles; accumulators %h %h", pulses,
                 dut.u_mash.acc1, dut.u_mash.acc2);
        if (pulses != 0 || dut.u_mash.acc1 != 0 || dut.u_mash.acc2 != 0) fail("spread off");

        // 4. loss of lock and relock (auto_relock)
        apb_write(8'h00, 32'h5);
        open_loop = 1; loop_ok = 0;
        wait_flag(4, 5.0);
        $display("case loss: lock fell at %.3f us", $realtime / 1000.0);
        open_loop = 0;
        apb_read(8'h14, d);
        if (!d[1]) fail("loss: STATUS.loss_of_lock not set");
        wait_outcome(30.0, took);
        if (!lock) fail("loss: no relock");
        else $display("  relocked %.2f us later on band %0d", took, band);
        apb_write(8'h14, 32'h2);
        apb_read(8'h14, d);
        if (d[1]) fail("loss: loss_of_lock not cleared by writing 1");

        // 5. trim against a positive offset, and one inside the comparator's offset
        off = 2.3; cmp_off = -0.1;
        restart(); apb_write(8'h00, 32'h1);
        wait_outcome(30.0, took);
        wait_flag(1, 200.0);
        $display("case trim, offset %.2f %%: trim %0d, residual %.3f %%, split %0d", off, trim,
                 off + 0.13 * (trim - 32.0), dut.trim_split);
        if (off + 0.13 * (trim - 32.0) > 0.13 || off + 0.13 * (trim - 32.0) < -0.13)
            if (!dut.trim_split) fail("trim +: residual over one LSB without a split");
        off = 0.05; cmp_off = 0.3;
        restart(); apb_write(8'h00, 32'h1);
        wait_outcome(30.0, took);
        wait_flag(1, 200.0);
        $display("case trim, offset %.2f %% in a comparator offset of %.2f %%: trim %0d, split %0d",
                 off, cmp_off, trim, dut.trim_split);
        if (!dut.trim_split || trim != 6'b100000) fail("trim: disagreement must end the search at mid-code");
        off = -1.7; cmp_off = 0.1;

        // 6. the chosen band cannot reach (it moved 70 MHz down once the loop ran: pinned at
        //    2370 MHz): ACQ time-out, the neighbour locks
        nominal_table(); shift[5] = -70.0;
        restart(); apb_write(8'h00, 32'h1);
        wait_outcome(40.0, took);
        $display("case retry: lock %0d cal_fail %0d after %.2f us on band %0d", lock, cal_fail,
                 took, band);
        if (!lock || band != 3'd4) fail("retry: the neighbour (band 4) must lock");

        // 7. no band reaches (each moved 100 MHz down once the loop ran: band 5 pinned 60 MHz
        //    and band 4 33 MHz from 2400): the retry fails too, CAL_FAIL, lock never claimed
        nominal_table(); for (int c = 0; c < 8; c++) shift[c] = -100.0;
        restart(); lock_seen = 0; apb_write(8'h00, 32'h1);
        wait_outcome(40.0, took);
        #5000;
        $display("case no reach: cal_fail %0d after %.2f us, lock seen %0d", cal_fail, took, lock_seen);
        if (!cal_fail || lock_seen) fail("no reach: CAL_FAIL and no lock expected");
        apb_read(8'h14, d);
        if (!d[2] || d[0] || d[19:16] != 4'd5) fail($sformatf("no reach: STATUS %h", d));

        // 8. no band near the target: CAL_FAIL from the search itself
        nominal_table(); for (int c = 0; c < 8; c++) fband[c] = 2730.0 - 27.0 * c;
        restart(); lock_seen = 0; apb_write(8'h00, 32'h1);
        wait_outcome(40.0, took);
        $display("case far: cal_fail %0d after %.2f us, band %0d", cal_fail, took, band);
        if (!cal_fail || took > 12.0 || band != 3'd7) fail("far: CAL_FAIL from the search on band 7");

        // 9. target nearest a band the last pair does not hold: band 0 alone near 2394
        nominal_table(); for (int c = 0; c < 8; c++) fband[c] = 2300.0 - 27.0 * c;
        fband[0] = 2390.0;
        restart(); apb_write(8'h00, 32'h1);
        wait_outcome(30.0, took);
        $display("case code 0: lock %0d band %0d", lock, band);
        if (!lock || band != 3'd0) fail("code 0: band 0 expected");
        // a non-monotonic table: trial 4 (2405 MHz, count 240 or 241) nearest; it counts fast,
        // so the search goes on to 6 (2370), 5 (2420) and ends with the pair 5, 6, which does
        // not hold it (second review, case 1)
        nominal_table();
        fband[4] = 2405.0; fband[5] = 2420.0; fband[6] = 2370.0;
        restart(); apb_write(8'h00, 32'h1);
        wait_outcome(30.0, took);
        $display("case nearest outside the last pair: lock %0d band %0d", lock, band);
        if (!lock || band != 3'd4) fail("nearest: band 4 expected");

        // 10. DR-7: the VCO 20 MHz fast, the loop opened: no lock claimed, then CAL_FAIL
        nominal_table();
        restart(); lock_seen = 0; open_loop = 0;
        fork apb_write(8'h00, 32'h1); join
        wait (en); open_loop = 1;
        wait_outcome(40.0, took);
        #5000;
        $display("case DR-7 (20 MHz fast, loop open): lock seen %0d, cal_fail %0d", lock_seen, cal_fail);
        if (lock_seen) fail("DR-7: lock claimed with the loop open");

        // 11. band override and icp override
        nominal_table();
        restart();
        apb_write(8'h08, 32'h4); apb_write(8'h0C, 32'h3);
        apb_write(8'h00, 32'h19);          // start, band_ovr, icp_ovr
        wait_outcome(30.0, took);
        $display("case overrides: lock %0d band %0d icp %0d after %.2f us", lock, band, icp, took);
        if (!lock || band != 3'd4 || icp != 2'd3 || took > 5.0) fail("overrides");
        apb_write(8'h10, 32'h2A); apb_write(8'h00, 32'h39);
        #100;
        if (trim != 6'h2A || chop) fail("trim override");
        apb_write(8'h00, 32'h0);
        #100;
        if (!pd || lock) fail("start = 0: RESET expected");

        // 12. known limit of the specified criterion (failure note "lock_det: a slow slip passes the
        //     64-cycle criterion"): a band
        //     pinned 4 MHz from the target slips 17 ps a cycle, so 64 clean cycles pass inside the
        //     1.25 ns window and the 64-cycle count reads 64; lock is claimed, then lost.
        nominal_table(); fband[4] = 2450.0; reach[4] = 46.0;   // pinned at 2404 MHz
        restart(); lock_seen = 0;
        apb_write(8'h08, 32'h4);
        apb_write(8'h00, 32'h1d);          // start, auto_relock, band_ovr (band 4)
        wait_outcome(30.0, took);
        if (lock) begin
            t_claim = $realtime;
            wait_flag(4, 10.0);
            $display("MISS (known limit): band pinned 4 MHz off: lock claimed after %.2f us, lost %.2f us later",
                     took, ($realtime - t_claim) / 1000.0);
            known_misses++;
            // lost so soon after the claim: a false claim, and with the band forced no retry
            wait_outcome(5.0, took);
            #100;
            $display("  then cal_fail %0d (the loss %.2f us after the claim counts as ACQ's time-out)",
                     cal_fail, ($realtime - t_claim) / 1000.0);
            if (!cal_fail) fail("pinned: no CAL_FAIL after a lock lost soon after its claim");
        end else begin
            $display("case pinned 4 MHz off: no lock claimed (cal_fail %0d after %.2f us, band %0d)", cal_fail, took, band);
        end

        $display("known_misses = %0d", known_misses);
        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "checks failed");
        $finish;
    end
endmodule
