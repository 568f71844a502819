// seq: the start-up sequencer (ref_clk domain).
//
//   RESET    pd = 1. Leaves when CTRL.start = 1; start = 0 returns here from any state.
//   BIAS     BIAS_CYC ref cycles (1 us) for the bias to settle; cal = 1, so the pump already
//            holds vcp at vdd/2 and the divider runs at N = 16. With CTRL.band_ovr the band
//            search is skipped: the band is BAND_OVR and ACQ follows.
//   CAL      cal = 1, en = 0 (DR-3): band_cal searches; the band follows its code. band_cal's
//            fail (no band within reach of the target) -> CAL_FAIL.
//   ACQ      cal = 0; en rises ARM_CYC ref cycles later, once the divider has left N = 16
//            (cal crosses into div_clk through two flops). lock_det's lock -> LOCKED. No lock
//            ACQ_CYC ref cycles (8 us) after en rose: the neighbouring band toward the target
//            is tried once (RETRY), then CAL_FAIL (DR-2); a band override gets no second try.
//   RETRY    cal = 1, en = 0 for HOLD_CYC ref cycles on the neighbouring band, then ACQ.
//   LOCKED   en = 1; spread and trim may run. A loss of lock within SOON_CYC ref cycles (10 us)
//            of the claim means the claim was false (a VCO held a few MHz off slips through
//            the 64-cycle criterion): as ACQ's time-out, the neighbouring band once, then
//            CAL_FAIL. A later loss: with CTRL.auto_relock a new band search (CAL); without it
//            the loop keeps running on its band and lock_det may claim lock again
//            (STATUS.loss_of_lock tells software).
//   CAL_FAIL cal = 1, en = 0, cal_fail = 1; lock is never claimed. Left only through RESET.
// The outputs are flops, set from the next state, so no decode glitch reaches the analog side.
`timescale 1ns / 1ps

module seq #(
    parameter int BIAS_CYC = 100,      // 1 us at 100 MHz
    parameter int ACQ_CYC  = 800,      // ACQ time-out, 8 us
    parameter int ARM_CYC  = 8,        // cal low to en high, ref cycles
    parameter int HOLD_CYC = 100,      // RETRY: loop held on the neighbouring band, 1 us
    parameter int SOON_CYC = 1000      // a loss of lock this soon after the claim: a false claim
) (
    input  logic       ref_clk,
    input  logic       rst_n,          // ref_clk domain's reset
    input  logic       start,          // CTRL bits
    input  logic       auto_relock,
    input  logic       band_ovr,
    input  logic [2:0] band_ovr_code,
    output logic       bc_start,       // band_cal: search
    input  logic       bc_done,
    input  logic       bc_fail,
    input  logic [2:0] bc_code,
    input  logic       bc_fast,        // the chosen band counted above the target
    input  logic       locked,         // lock_det
    input  logic       lost,
    output logic [3:0] state,
    output logic       pd,
    output logic       cal,
    output logic       en,
    output logic [2:0] band,
    output logic       in_lock,        // state is LOCKED
    output logic       cal_fail
);
    typedef enum logic [3:0] {
        S_RESET = 4'd0, S_BIAS = 4'd1, S_CAL = 4'd2, S_ACQ = 4'd3,
        S_LOCKED = 4'd4, S_FAIL = 4'd5, S_RETRY = 4'd6
    } st_t;

    localparam logic [15:0] BIAS_LAST = 16'(BIAS_CYC - 1);
    localparam logic [15:0] ARM       = 16'(ARM_CYC);
    localparam logic [15:0] ACQ_LAST  = 16'(ARM_CYC + ACQ_CYC - 1);
    localparam logic [15:0] HOLD_LAST = 16'(HOLD_CYC - 1);
    localparam logic [15:0] SOON      = 16'(SOON_CYC);

    st_t         st, ns;
    logic [15:0] tmr, tn;              // ref cycles in the state, and next
    logic        tried, tried_n;       // the one retry is used (or not allowed)
    logic        fast_q;               // direction of the neighbour: 1 = slower (code + 1)
    logic [2:0]  band_n;
    logic        nb_ok;                // a neighbour exists on that side
    logic [2:0]  nb;

    assign nb_ok = fast_q ? (band != 3'd7) : (band != 3'd0);
    assign nb    = fast_q ? band + 3'd1 : band - 3'd1;

    always_comb begin
        ns      = st;
        tn      = tmr + 16'd1;
        tried_n = tried;
        band_n  = band;
        if (!start) begin
            ns = S_RESET;
            tn = 16'd0;
        end else begin
            case (st)
                S_RESET: begin
                    ns = S_BIAS;
                    tn = 16'd0;
                end
                S_BIAS: if (tmr == BIAS_LAST) begin
                    tn = 16'd0;
                    if (band_ovr) begin
                        ns      = S_ACQ;
                        band_n  = band_ovr_code;
                        tried_n = 1'b1;
                    end else begin
                        ns = S_CAL;
                    end
                end
                S_CAL: begin
                    band_n = bc_code;
                    if (bc_done) begin
                        tn      = 16'd0;
                        tried_n = 1'b0;
                        if (bc_fail) ns = S_FAIL;
                        else         ns = S_ACQ;
                    end
                end
                S_ACQ: begin
                    if (locked) begin
                        ns = S_LOCKED;
                        tn = 16'd0;
                    end else if (tmr == ACQ_LAST) begin
                        tn = 16'd0;
                        if (!tried && nb_ok) begin
                            ns      = S_RETRY;
                            band_n  = nb;
                            tried_n = 1'b1;
                        end else begin
                            ns = S_FAIL;
                        end
                    end
                end
                S_RETRY: if (tmr == HOLD_LAST) begin
                    ns = S_ACQ;
                    tn = 16'd0;
                end
                S_LOCKED: begin
                    tn = (tmr == 16'hFFFF) ? tmr : tmr + 16'd1;   // cycles since the claim
                    if (lost && tmr < SOON) begin
                        // lost within SOON_CYC of the claim: the claim was false (a VCO held
                        // off the target slips through the 64-cycle criterion slowly; failure
                        // note "lock_det: a slow slip passes the 64-cycle criterion"), so it
                        // counts as ACQ's time-out: the neighbour once, then CAL_FAIL
                        tn = 16'd0;
                        if (!tried && nb_ok) begin
                            ns      = S_RETRY;
                            band_n  = nb;
                            tried_n = 1'b1;
                        end else begin
                            ns = S_FAIL;
                        end
                    end else if (lost && auto_relock) begin
                        ns = S_CAL;
                    end
                end
                default: tn = tmr;             // S_FAIL: stay
            endcase
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            st       <= S_RESET;
            tmr      <= 16'd0;
            tried    <= 1'b0;
            fast_q   <= 1'b0;
            band     <= 3'd4;
            pd       <= 1'b1;
            cal      <= 1'b0;
            en       <= 1'b0;
            in_lock  <= 1'b0;
            cal_fail <= 1'b0;
            bc_start <= 1'b0;
        end else begin
            st       <= ns;
            tmr      <= tn;
            tried    <= tried_n;
            band     <= band_n;
            if (st == S_CAL && bc_done) fast_q <= bc_fast;
            pd       <= ns == S_RESET;
            cal      <= ns == S_BIAS || ns == S_CAL || ns == S_RETRY || ns == S_FAIL;
            en       <= (ns == S_ACQ && tn >= ARM) || ns == S_LOCKED;
            in_lock  <= ns == S_LOCKED;
            cal_fail <= ns == S_FAIL;
            bc_start <= ns == S_CAL && st != S_CAL;
        end
    end

    assign state = st;
endmodule
