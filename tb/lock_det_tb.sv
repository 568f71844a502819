// lock_det_tb: lock_det in Icarus against a behavioural PFD (reset delay 250 ps), refd and divd
// 1.5 ns behind ref and div, self-checking. Cases: div at ref + 0.1 ns with the MASH's
// +/-0.42 ns of phase noise (lock within 70 cycles of en, never lost in 20,000); div 20 MHz fast
// and 20 MHz slow from 2.4 GHz, free-running (no lock in 20,000 cycles: DR-7); div leading by
// 8.5 ns at the same frequency (DR-7's case: dn has ended by refd; no lock); div lagging by
// 2 ns (no lock); lock, then 10 cycles at 3 ns (loss within 16). Prints failures = N.
`timescale 1ns / 1ps
module lock_det_tb;
    logic ref_clk = 1'b0, div_clk = 1'b0, refd, divd, rst_n = 1'b1, en = 1'b0;
    logic up = 1'b0, dn = 1'b0, locked, lost, rr, rd, rrd, rdd;
    int   failures = 0;
    int   seed = 7;                   // fixed seed

    always #5 ref_clk = ~ref_clk;     // rising at 5, 15, 25, ...
    assign #1.5 refd = ref_clk;
    assign #1.5 divd = div_clk;

    // div: rising at 5 + 10 k + phi (phase mode) or every per_div (free-running)
    bit  freerun = 0;
    real phi = 0.1, jit = 0.0, per_div = 10.0, tnext = 105.0;
    real m;                           // the ref slot of the next div edge
    always begin
        #(tnext - $realtime) div_clk = 1'b1;
        #2 div_clk = 1'b0;
        if (freerun) begin
            tnext += per_div;
        end else begin                // the first slot 5 + 10 m + phi at least 1 ns ahead
            m = $floor(($realtime + 1.0 - 5.0 - phi) / 10.0) + 1.0;
            tnext = 5.0 + 10.0 * m + phi + jit * ($itor($urandom(seed) % 2001) / 1000.0 - 1.0);
        end
    end

    // PFD
    wire both = up && dn;
    always @(posedge ref_clk) if (en) up <= 1'b1;
    always @(posedge div_clk) if (en) dn <= 1'b1;
    always @(posedge both) begin #0.25; up = 1'b0; dn = 1'b0; end

    rst_sync u_r1 (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rr));
    rst_sync u_r2 (.clk(refd), .rst_n(rst_n), .rst_sync_n(rrd));
    rst_sync u_r3 (.clk(divd), .rst_n(rst_n), .rst_sync_n(rdd));
    assign rd = rdd;

    lock_det dut (.ref_clk(ref_clk), .rst_ref_n(rr), .refd(refd), .rst_refd_n(rrd),
                  .divd(divd), .rst_divd_n(rd), .up(up), .dn(dn), .en(en),
                  .locked(locked), .lost(lost));

    int n_lost = 0;
    always @(posedge ref_clk) if (lost) n_lost++;

    task automatic fail(input string what);
        failures++;
        $display("FAIL: %s", what);
    endtask

    // run n ref cycles with en; return the cycle of the first lock (-1: none)
    task automatic run(input int n, output int first);
        first = -1;
        for (int i = 0; i < n; i++) begin
            @(posedge ref_clk);
            if (locked && first < 0) first = i;
        end
    endtask

    task automatic restart();
        en = 1'b0;
        repeat (4) @(posedge ref_clk);
        n_lost = 0;
        #0.3 en = 1'b1;
    endtask

    initial begin
        int first;
        // a reset edge: div's first edge comes after the release, so its domain's flops
        // are reset by rst_n's fall, not by a clock edge during reset
        #1 rst_n = 1'b0;
        #40 rst_n = 1'b1;
        repeat (10) @(posedge ref_clk);

        phi = 0.1; jit = 0.42; freerun = 0;
        restart(); run(20000, first);
        $display("case jitter +/-0.42 ns: lock at cycle %0d, losses %0d", first, n_lost);
        if (first < 64 || first > 70 || n_lost != 0 || !locked) fail("jitter: lock in 64..70 and kept");

        jit = 0.0; freerun = 1; per_div = 10.0 * 2400.0 / 2420.0;
        restart(); run(20000, first);
        $display("case 20 MHz fast: first lock %0d", first);
        if (first >= 0) fail("20 MHz fast: lock claimed");

        per_div = 10.0 * 2400.0 / 2380.0;
        restart(); run(20000, first);
        $display("case 20 MHz slow: first lock %0d", first);
        if (first >= 0) fail("20 MHz slow: lock claimed");

        freerun = 0; phi = -8.5;
        repeat (3) @(posedge ref_clk);
        restart(); run(5000, first);
        $display("case div leading 8.5 ns: first lock %0d", first);
        if (first >= 0) fail("lead 8.5 ns: lock claimed");

        phi = 2.0;
        repeat (3) @(posedge ref_clk);
        restart(); run(5000, first);
        $display("case div lagging 2 ns: first lock %0d", first);
        if (first >= 0) fail("lag 2 ns: lock claimed");

        phi = 0.1;
        repeat (3) @(posedge ref_clk);
        restart(); run(100, first);
        if (!locked) fail("step: no lock before the step");
        phi = 3.0;
        run(16, first);
        $display("case 3 ns for 16 cycles: locked %0d, losses %0d", locked, n_lost);
        if (locked || n_lost != 1) fail("step: loss expected within 16 cycles");

        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "checks failed");
        $finish;
    end
endmodule
