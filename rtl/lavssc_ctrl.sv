// lavssc_ctrl: the logic of lavssc, its top (architecture document, section "Logic").
//
// Clock domains and what crosses between them:
//   ref_clk  100 MHz: regs, seq, band_cal's search, lock_det's decisions, dcc_trim.
//   div_clk  MMD output: band_cal's counter, ssc_tri, mash11 and the p register.
//   refd, divd  ref and div through the PFD's 1.5 ns delay lines: lock_det's samples of up
//            and dn, and its Gray counters on divd.
// Each domain has its own reset synchroniser (rst_n asserts at once, releases on the domain's
// second edge). Into div_clk go cal and the spread request (one flop each, then two-flop
// synchronisers) and the triangle's top (24 bits, quasi-static: it takes FRAC_NOM only while
// the loop is held, cal = 1 or pd = 1, and the div side reads it only while spreading, in
// LOCKED). Out of div_clk: band_cal's held count with its synchronised done flag. Out of
// divd: lock_det's Gray counters. p is a div_clk flop: 0 (N = 16) while cal is 1, else
// mash11's code, which is 8 (N = 24 exactly, accumulators clear) while spread is off.
// The analog controls (pd, cal, en, band, icp, trim, chop) are ref_clk flops or static
// register selections.
`timescale 1ns / 1ps

module lavssc_ctrl #(
    parameter int BIAS_CYC    = 100,          // seq: 1 us
    parameter int ACQ_CYC     = 800,          // seq: ACQ time-out, 8 us
    parameter int ARM_CYC     = 8,            // seq: cal low to en high
    parameter int HOLD_CYC    = 100,          // seq: RETRY hold, 1 us
    parameter int SOON_CYC    = 1000,         // seq: a loss this soon after the claim is a false claim
    parameter int WINDOW      = 160,          // band_cal: ref cycles a count (10 MHz a count)
    parameter int SETTLE      = 16,           // band_cal: ref cycles after a band change
    parameter int TARGET_X10  = 2394,         // band_cal: 10 x target count (2.394 GHz)
    parameter int MAX_ERR_X10 = 40,           // band_cal: chosen band's error for CAL_FAIL
    parameter int CLEAN       = 64,           // lock_det: clean cycles for lock
    parameter int TRIM_WAIT   = 500,          // dcc_trim: 5 integrator time constants
    parameter int SSC_HALF    = 1600,         // ssc_tri: half the triangle (3,200 a period)
    parameter logic [23:0] SSC_STEP = 24'd1258 // ssc_tri: fraction LSB a cycle
) (
    input  logic        ref_clk,   // 100 MHz reference
    input  logic        div_clk,   // MMD output (N = 16 + p: up to 170 MHz in band search)
    input  logic        rst_n,     // asynchronous reset, active low
    input  logic        up, dn,    // pll's upl, dnl: the PFD's up, dn (sampled at refd, divd)
    input  logic        refd, divd,// ref and div through the PFD's matched 1.5 ns delay lines
    input  logic        cmp,       // duty corrector's comparator (1: duty above 50 %)
    input  logic        psel, penable, pwrite,      // APB (ref_clk domain)
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pd,        // 1 = bias powered down (RESET)
    output logic        cal,       // 1 = pump holds vcp at vdd/2 (band search); en = 0 then
    output logic        en,        // 1 = PFD runs (retimed on ref inside the PFD)
    output logic [2:0]  band,      // VCO band code b2:b0, code 0 = highest band
    output logic [1:0]  icp,       // pump current code: 00 140, 01 190, 10 240, 11 290 uA
    output logic [3:0]  p,         // MMD modulus: N = 16 + p
    output logic [5:0]  trim,      // duty corrector trim (100000 = mid-code)
    output logic        chop,      // duty corrector chop
    output logic        lock,      // lock detector's verdict (ref_clk domain)
    output logic        cal_fail   // band search or acquisition failed; lock is never claimed
);
    // ---------------- resets ----------------
    logic rst_ref_n, rst_div_n, rst_refd_n, rst_divd_n;
    rst_sync u_rst_ref  (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
    rst_sync u_rst_div  (.clk(div_clk), .rst_n(rst_n), .rst_sync_n(rst_div_n));
    rst_sync u_rst_refd (.clk(refd),    .rst_n(rst_n), .rst_sync_n(rst_refd_n));
    rst_sync u_rst_divd (.clk(divd),    .rst_n(rst_n), .rst_sync_n(rst_divd_n));

    // ---------------- registers ----------------
    logic        start, spread_en, auto_relock, band_ovr, icp_ovr, trim_ovr;
    logic [23:0] frac_nom;
    logic [2:0]  band_ovr_code;
    logic [1:0]  icp_ovr_code;
    logic [5:0]  trim_ovr_code;
    logic [3:0]  state;
    logic        lost;
    logic [9:0]  bc_cnt;               // band_cal's chosen count (CAL_INFO)
    logic        trim_done, trim_split; // dcc_trim's state (CAL_INFO)

    regs u_regs (
        .clk(ref_clk), .rst_n(rst_ref_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready),
        .start(start), .spread_en(spread_en), .auto_relock(auto_relock), .band_ovr(band_ovr),
        .icp_ovr(icp_ovr), .trim_ovr(trim_ovr), .frac_nom(frac_nom),
        .band_ovr_code(band_ovr_code), .icp_ovr_code(icp_ovr_code),
        .trim_ovr_code(trim_ovr_code),
        .lock(lock), .lost(lost), .cal_fail(cal_fail), .band(band), .trim(trim), .state(state),
        .cal_cnt(bc_cnt), .trim_done(trim_done), .trim_split(trim_split)
    );

    // ---------------- sequencer, band search, lock detector ----------------
    logic       bc_start, bc_done, bc_fail, bc_fast;
    logic [2:0] bc_code;
    logic       locked, in_lock;

    seq #(
        .BIAS_CYC(BIAS_CYC), .ACQ_CYC(ACQ_CYC), .ARM_CYC(ARM_CYC), .HOLD_CYC(HOLD_CYC),
        .SOON_CYC(SOON_CYC)
    ) u_seq (
        .ref_clk(ref_clk), .rst_n(rst_ref_n),
        .start(start), .auto_relock(auto_relock), .band_ovr(band_ovr),
        .band_ovr_code(band_ovr_code),
        .bc_start(bc_start), .bc_done(bc_done), .bc_fail(bc_fail), .bc_code(bc_code),
        .bc_fast(bc_fast), .locked(locked), .lost(lost),
        .state(state), .pd(pd), .cal(cal), .en(en), .band(band), .in_lock(in_lock),
        .cal_fail(cal_fail)
    );

    band_cal #(
        .WINDOW(WINDOW), .SETTLE(SETTLE), .TARGET_X10(TARGET_X10), .MAX_ERR_X10(MAX_ERR_X10)
    ) u_bc (
        .ref_clk(ref_clk), .rst_ref_n(rst_ref_n), .div_clk(div_clk), .rst_div_n(rst_div_n),
        .start(bc_start), .code(bc_code), .done(bc_done), .fail(bc_fail), .fast(bc_fast),
        .best_cnt(bc_cnt)
    );

    lock_det #(.CLEAN(CLEAN)) u_ld (
        .ref_clk(ref_clk), .rst_ref_n(rst_ref_n), .refd(refd), .rst_refd_n(rst_refd_n),
        .divd(divd), .rst_divd_n(rst_divd_n), .up(up), .dn(dn), .en(en),
        .locked(locked), .lost(lost)
    );

    // lock only in LOCKED: never in CAL_FAIL (a different state)
    assign lock = locked && in_lock;

    // ---------------- duty corrector trim ----------------
    logic [5:0] trim_sar;
    logic       chop_sar;

    dcc_trim #(.WAIT(TRIM_WAIT)) u_dcc (
        .ref_clk(ref_clk), .rst_n(rst_ref_n), .go(lock && !trim_ovr), .clr(pd), .cmp(cmp),
        .trim(trim_sar), .chop(chop_sar),
        .done(trim_done), .split(trim_split)
    );

    assign trim = trim_ovr ? trim_ovr_code : trim_sar;
    assign chop = trim_ovr ? 1'b0 : chop_sar;
    assign icp  = icp_ovr ? icp_ovr_code : 2'b01;

    // ---------------- into div_clk: spread profile, MASH, modulus ----------------
    localparam logic [23:0] SSC_DEPTH = 24'(SSC_HALF * int'(SSC_STEP));   // ssc_tri's swing
    logic [23:0] frac_top;             // FRAC_NOM as the loop sees it, at least SSC_DEPTH
    logic        run_r;                // spread requested, a flop for the synchroniser
    logic        run_d, cal_d;         // in div_clk
    logic [23:0] frac;
    logic        spread;
    logic [3:0]  mash_p;

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            frac_top <= 24'hFFFFFF;
            run_r    <= 1'b0;
        end else begin
            // only while the loop is held; raised to the depth here, in the reference domain,
            // so that the crossing into ssc_tri is this flop's output alone
            if (cal || pd) frac_top <= (frac_nom < SSC_DEPTH) ? SSC_DEPTH : frac_nom;
            run_r <= spread_en && in_lock;
        end
    end

    sync2 u_run (.clk(div_clk), .rst_n(rst_div_n), .d(run_r), .q(run_d));
    sync2 u_cal (.clk(div_clk), .rst_n(rst_div_n), .d(cal), .q(cal_d));

    ssc_tri #(.HALF(SSC_HALF), .STEP(SSC_STEP)) u_ssc (
        .div_clk(div_clk), .rst_n(rst_div_n), .run(run_d), .hold(cal_d), .top(frac_top),
        .frac(frac), .spread(spread)
    );

    mash11 u_mash (.div_clk(div_clk), .rst_n(rst_div_n), .spread(spread), .frac(frac), .p(mash_p));

    always_ff @(posedge div_clk or negedge rst_div_n) begin
        if (!rst_div_n) p <= 4'd8;
        else            p <= cal_d ? 4'd0 : mash_p;
    end

`ifndef SYNTHESIS
`ifndef __ICARUS__
    // ---------------- assertions (DR-3; the specification's logic rules) ----------------
    // Icarus has no property implication; Verilator (the logic bench) checks these.
    // Helpers aligned with p: what mash11 saw when it made the code p holds now.
    logic spread_m, sp_q, cal_q;
    always_ff @(posedge div_clk or negedge rst_div_n) begin
        if (!rst_div_n) begin
            spread_m <= 1'b0;
            sp_q     <= 1'b0;
            cal_q    <= 1'b0;
        end else begin
            spread_m <= spread;
            sp_q     <= spread_m && !cal_d;
            cal_q    <= cal_d;
        end
    end

    // verilator lint_off SYNCASYNCNET
    // (the domain resets disable the properties while they are asserted; not a flop's use)
    a_mod_spread: assert property (@(posedge div_clk) disable iff (!rst_div_n)
        sp_q |-> (p >= 4'd6 && p <= 4'd9))
        else $error("modulus %0d outside 22..25 while spreading", 16 + p);
    a_mod_nominal: assert property (@(posedge div_clk) disable iff (!rst_div_n)
        (!sp_q && !cal_q) |-> p == 4'd8)
        else $error("modulus %0d with spread off (must be 24)", 16 + p);
    a_mod_cal: assert property (@(posedge div_clk) disable iff (!rst_div_n)
        cal_q |-> p == 4'd0)
        else $error("modulus %0d in band search (must be 16)", 16 + p);
    a_mash_clear: assert property (@(posedge div_clk) disable iff (!rst_div_n)
        !spread_m |-> (u_mash.acc1 == 24'd0 && u_mash.acc2 == 24'd0 && u_mash.c1_d && !u_mash.c2_d))
        else $error("MASH accumulators not clear with spread off");
    a_en_cal: assert property (@(posedge ref_clk) disable iff (!rst_ref_n)
        cal |-> !en)
        else $error("en = 1 while cal = 1");
    a_band_locked: assert property (@(posedge ref_clk) disable iff (!rst_ref_n)
        (lock && $past(lock)) |-> band == $past(band))
        else $error("band changed while locked");
    a_no_lock_fail: assert property (@(posedge ref_clk) disable iff (!rst_ref_n)
        cal_fail |-> !lock)
        else $error("lock claimed after cal_fail");
    // verilator lint_on SYNCASYNCNET
`endif
`endif
endmodule
