// STAND-IN, NOT THE PRODUCT RTL. model/stub/lavssc_ctrl.sv: a minimal lavssc_ctrl with the
// fixed ports of the logic's top, so that the real-number model (model/lavssc_model.sv) builds
// and runs before rtl/lavssc_ctrl.sv lands. mk/model.mk takes rtl/lavssc_ctrl.sv whenever it
// exists and this file only when it does not; every figure that the model prints says which one
// it ran. It keeps only what the model's rows need, in the plan's order (architecture: Logic):
//   RESET -> BIAS (100 ref cycles, 1 us) -> CAL (three binary counts and the neighbour of the
//   last pair, the count nearest 2.394 GHz among all four chosen) -> ACQ (en = 1) -> LOCKED
//   (64 clean cycles: up low at refd and dn low at divd, and 64 +/- 1 div edges in those 64),
//   spread through rtl/mash11.sv on a 1,600 + 1,600 div-cycle triangle when CTRL.spread_en.
// Not in it: the ACQ time-out, CAL_FAIL, loss of lock, the trim search, the overrides, the
// SVA. cal_fail stays 0, trim at mid-code, chop 0.
`timescale 1ns / 1ps

module lavssc_ctrl (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        up, dn,
    input  logic        refd, divd,
    input  logic        cmp,
    input  logic        psel, penable, pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pd,
    output logic        cal,
    output logic        en,
    output logic [2:0]  band,
    output logic [1:0]  icp,
    output logic [3:0]  p,
    output logic [5:0]  trim,
    output logic        chop,
    output logic        lock,
    output logic        cal_fail
);
    localparam int T_BIAS   = 100;   // ref cycles of BIAS (1 us)
    localparam int T_SETTLE = 50;    // ref cycles for vcp to settle after a band change (0.5 us)
    localparam int T_COUNT  = 160;   // ref cycles a count (N = 16: 10 MHz a count step)
    localparam int TARGET   = 239;   // 2.394 GHz / 16 x 1.6 us = 239.4 div edges
    typedef enum logic [3:0] {S_RESET = 0, S_BIAS = 1, S_CAL = 2, S_ACQ = 3, S_LOCKED = 4} st_t;

    // reset synchronisers, one per domain
    logic [1:0] rr, rd;
    always_ff @(posedge ref_clk or negedge rst_n) rr <= !rst_n ? 2'b00 : {rr[0], 1'b1};
    always_ff @(posedge div_clk or negedge rst_n) rd <= !rst_n ? 2'b00 : {rd[0], 1'b1};
    wire rst_r = rr[1], rst_d = rd[1];

    // registers (CTRL, STATUS only)
    logic start, spread_en;
    st_t  st;
    assign pready = 1'b1;
    always_ff @(posedge ref_clk or negedge rst_r)
        if (!rst_r) {start, spread_en} <= 2'b00;
        else if (psel && penable && pwrite && paddr == 8'h00) {spread_en, start} <= pwdata[1:0];
    always_comb
        case (paddr)
            8'h00:   prdata = {30'd0, spread_en, start};
            8'h14:   prdata = {12'd0, 4'(st), 2'd0, trim, 1'b0, band, 1'b0, cal_fail, 1'b0, lock};
            default: prdata = 32'd0;
        endcase

    // div edge counter (div domain), read in the ref domain after it has stopped
    logic gate_r, gate_d1, gate_d2;
    logic [9:0] dcount;
    always_ff @(posedge div_clk or negedge rst_d)
        if (!rst_d) {gate_d1, gate_d2, dcount} <= '0;
        else begin
            {gate_d2, gate_d1} <= {gate_d1, gate_r};
            if (gate_d1 && !gate_d2) dcount <= 10'd0;      // cleared as the gate rises
            else if (gate_d2) dcount <= dcount + 10'd1;
        end

    // sequencer, band search and lock detector (ref domain)
    logic [15:0] tmr;
    logic [2:0]  step, best_band, lo_band;
    logic [9:0]  best_err, err;
    logic [6:0]  clean;
    logic        hit;
    assign err = (dcount > TARGET) ? dcount - TARGET : TARGET - dcount;
    always_ff @(posedge ref_clk or negedge rst_r)
        if (!rst_r) begin
            st <= S_RESET; tmr <= '0; band <= 3'd4; step <= '0; gate_r <= 1'b0;
            best_band <= 3'd4; best_err <= '1; lo_band <= '0; lock <= 1'b0;
        end else begin
            tmr <= tmr + 16'd1;
            case (st)
                S_RESET: if (start) begin st <= S_BIAS; tmr <= '0; end
                S_BIAS: if (tmr == T_BIAS - 1) begin st <= S_CAL; tmr <= '0; band <= 3'd4; step <= '0; end
                S_CAL: begin
                    gate_r <= (tmr >= T_SETTLE && tmr < T_SETTLE + T_COUNT);
                    if (tmr == T_SETTLE + T_COUNT + 8) begin         // the count has stopped
                        tmr <= '0;
                        if (err < best_err) begin best_err <= err; best_band <= band; end
                        step <= step + 3'd1;
                        case (step)
                            // binary decisions: code 0 is the highest band; too fast -> larger code
                            3'd0: band <= (dcount > TARGET) ? 3'd6 : 3'd2;
                            3'd1: band <= (dcount > TARGET) ? band + 3'd1 : band - 3'd1;
                            3'd2: begin
                                lo_band <= band;
                                band <= (dcount > TARGET) ? ((band == 3'd7) ? band : band + 3'd1)
                                                          : ((band == 3'd0) ? band : band - 3'd1);
                            end
                            default: begin   // the neighbour counted: the nearest of all four
                                band <= (err < best_err) ? band : best_band;
                                st <= S_ACQ; clean <= '0; lock <= 1'b0;
                            end
                        endcase
                    end
                end
                S_ACQ: if (hit) st <= S_LOCKED;
                default: ;
            endcase
            if (st == S_LOCKED) lock <= 1'b1;
        end
    assign pd  = (st == S_RESET);
    assign cal = (st == S_BIAS) || (st == S_CAL);
    assign en  = (st == S_ACQ) || (st == S_LOCKED);
    assign icp = 2'b01;
    assign trim = 6'b100000;
    assign chop = 1'b0;
    assign cal_fail = 1'b0;

    // lock detector: up sampled at refd, dn at divd; 64 clean in a row and 64 +/- 1 div edges
    logic up_s, dn_s, dn_r1, dn_r2;
    always_ff @(posedge refd) up_s <= up;
    always_ff @(posedge divd) dn_s <= dn;
    logic [6:0] n_ref;
    logic [7:0] n_div_d;   // div edges counted in the div domain, sampled at the window's end
    logic       win_r, win_d1, win_d2;
    always_ff @(posedge div_clk or negedge rst_d)
        if (!rst_d) {win_d1, win_d2, n_div_d} <= '0;
        else begin
            {win_d2, win_d1} <= {win_d1, win_r};
            if (win_d1 && !win_d2) n_div_d <= 8'd0;
            else if (win_d2) n_div_d <= n_div_d + 8'd1;
        end
    always_ff @(posedge ref_clk or negedge rst_r)
        if (!rst_r) begin n_ref <= '0; win_r <= 1'b0; hit <= 1'b0; {dn_r1, dn_r2} <= '0; end
        else begin
            {dn_r2, dn_r1} <= {dn_r1, dn_s};
            hit <= 1'b0;
            if (st != S_ACQ) begin n_ref <= '0; win_r <= 1'b0; end
            else if (up_s || dn_r2) begin n_ref <= '0; win_r <= 1'b0; end
            else begin
                // the div window spans 64 ref cycles; its count is read 8 cycles after it closes
                win_r <= (n_ref < 7'd63);
                n_ref <= n_ref + 7'd1;
                if (n_ref == 7'd72) begin
                    hit <= (n_div_d >= 8'd63 && n_div_d <= 8'd65);
                    n_ref <= '0;
                end
            end
        end

    // spread: a 1,600 + 1,600 div-cycle triangle of the fraction into the MASH (div domain)
    localparam logic [23:0] F_TOP = 24'hFFFFFF, F_BOT = 24'd14763950;   // 1 - 2^-24, 0.88
    localparam logic [23:0] F_STEP = 24'd1258;                          // (top - bottom) / 1600
    logic [23:0] frac;
    logic        fall, spread_d1, spread_d2, lock_d1, lock_d2;
    logic [3:0]  p_mash;
    wire spreading = spread_d2 && lock_d2;
    always_ff @(posedge div_clk or negedge rst_d)
        if (!rst_d) begin frac <= F_TOP; fall <= 1'b1; {spread_d1, spread_d2, lock_d1, lock_d2} <= '0; end
        else begin
            {spread_d2, spread_d1} <= {spread_d1, spread_en};
            {lock_d2, lock_d1} <= {lock_d1, lock};
            if (!spreading) begin frac <= F_TOP; fall <= 1'b1; end
            else if (fall) begin
                frac <= frac - F_STEP;
                if (frac - F_STEP <= F_BOT + F_STEP) fall <= 1'b0;
            end else begin
                frac <= frac + F_STEP;
                if (frac + F_STEP >= F_TOP - F_STEP) fall <= 1'b1;
            end
        end
    mash11 u_mash (.div_clk(div_clk), .rst_n(rst_d), .spread(spreading), .frac(frac), .p(p_mash));
    // p: 0 (N = 16) in band search, the MASH's 6..9 when spreading, else 8 (N = 24)
    logic cal_d1, cal_d2;
    always_ff @(posedge div_clk or negedge rst_d)
        if (!rst_d) {cal_d1, cal_d2} <= 2'b11;
        else {cal_d2, cal_d1} <= {cal_d1, cal};
    assign p = cal_d2 ? 4'd0 : p_mash;
endmodule
