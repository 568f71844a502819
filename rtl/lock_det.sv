// lock_det: lock and loss-of-lock detector (DR-7).
//
// The PFD's up rises at ref and dn at div; both fall one reset delay after the later edge.
// refd and divd are ref and div through the PFD's matched 1.5 ns delay lines. up still high at
// refd means div lags ref by more than 1.5 ns less the reset delay; dn still high at divd means
// div leads by as much, also when div leads by most of a period (dn has then ended by refd, the
// case DR-7 found). up and dn come from the PFD's lock-detector taps (pll's upl, dnl), a buffer
// after its flops; the window, the lag (lead) of div at which upl's (dnl's) fall meets refd's
// (divd's) rise, is the pump bench's pfd_ld_window_ns, held above the MASH's reach by the row
// pfd_ld_window. A reference cycle is unclean when either sample is high.
//
// Lock: 64 clean reference cycles in a row (CLEAN) and, over those same cycles, a count of div
// edges of 64 +/- 1 (CNT_TOL); a count outside starts the 64 again. Loss: 4 unclean cycles
// (LOSS_N) among the last 16 (a sliding window of LOSS_W); lost pulses, locked falls and the
// 64 start again. en = 0 (the sequencer's en: off in CAL) clears everything.
//
// Domains: s_up is flopped on refd and read on ref_clk 8.5 ns later (its settling time). dn is
// flopped on divd; the divd side keeps two Gray counters, of unclean samples and of divd edges,
// that cross into ref_clk through two flops each: one bit changes an edge, so a sample is never
// torn. The ref side takes their differences each cycle.
`timescale 1ns / 1ps

module lock_det #(
    parameter int CLEAN   = 64,        // clean cycles for lock (CLEAN + CNT_TOL under 256)
    parameter int CNT_TOL = 1,         // div count over them: CLEAN +/- CNT_TOL
    parameter int LOSS_N  = 4,         // unclean cycles in the window for loss
    parameter int LOSS_W  = 16         // sliding window, ref cycles
) (
    input  logic ref_clk,
    input  logic rst_ref_n,            // ref_clk domain's reset
    input  logic refd,
    input  logic rst_refd_n,           // refd domain's reset
    input  logic divd,
    input  logic rst_divd_n,           // divd domain's reset
    input  logic up,                   // PFD outputs
    input  logic dn,
    input  logic en,                   // detector on (ACQ, LOCKED)
    output logic locked,
    output logic lost                  // one ref cycle: lock lost
);
    // ---------------- refd side ----------------
    logic s_up;                        // up at refd
    always_ff @(posedge refd or negedge rst_refd_n)
        if (!rst_refd_n) s_up <= 1'b0;
        else             s_up <= up;

    // ---------------- divd side ----------------
    logic       s_dn;                  // dn at divd
    logic [2:0] bad_c, bad_g;          // unclean dn samples: binary, Gray
    logic [7:0] div_c, div_g;          // divd edges: binary, Gray
    logic [2:0] bad_n;
    logic [7:0] div_n;

    assign bad_n = bad_c + {2'd0, s_dn};   // s_dn has had a divd period to settle
    assign div_n = div_c + 8'd1;

    always_ff @(posedge divd or negedge rst_divd_n) begin
        if (!rst_divd_n) begin
            s_dn  <= 1'b0;
            bad_c <= 3'd0;
            bad_g <= 3'd0;
            div_c <= 8'd0;
            div_g <= 8'd0;
        end else begin
            s_dn  <= dn;
            bad_c <= bad_n;
            bad_g <= bad_n ^ (bad_n >> 1);
            div_c <= div_n;
            div_g <= div_n ^ (div_n >> 1);
        end
    end

    // ---------------- ref_clk side ----------------
    logic [2:0] bad_gs;                // Gray counts, synchronised
    logic [7:0] div_gs;
    logic [2:0] bad_b, bad_p;          // back to binary, and last cycle's
    logic [7:0] div_b, snap, dcount;
    logic       up_r;                  // s_up, on ref_clk
    logic       unclean;
    logic [7:0] run;                   // clean cycles in a row
    logic [LOSS_W-1:0] hist;           // unclean history while locked
    logic [4:0] nbad;                  // ones in hist
    logic [4:0] nbad_n;
    logic       cnt_ok;

    for (genvar i = 0; i < 3; i++) begin : g_bad
        sync2 u (.clk(ref_clk), .rst_n(rst_ref_n), .d(bad_g[i]), .q(bad_gs[i]));
    end
    for (genvar i = 0; i < 8; i++) begin : g_div
        sync2 u (.clk(ref_clk), .rst_n(rst_ref_n), .d(div_g[i]), .q(div_gs[i]));
    end

    // Gray to binary: bit i is the parity of the Gray bits i and above
    for (genvar i = 0; i < 3; i++) begin : g_bad_b
        assign bad_b[i] = ^(bad_gs >> i);
    end
    for (genvar i = 0; i < 8; i++) begin : g_div_b
        assign div_b[i] = ^(div_gs >> i);
    end

    localparam logic [7:0] RUN_LAST = 8'(CLEAN - 1);
    localparam logic [7:0] CNT_LO   = 8'(CLEAN - CNT_TOL);
    localparam logic [7:0] CNT_HI   = 8'(CLEAN + CNT_TOL);
    localparam logic [4:0] NLOSS    = 5'(LOSS_N);

    assign unclean = up_r || (bad_b != bad_p);
    assign dcount  = div_b - snap;
    assign cnt_ok  = (dcount >= CNT_LO) && (dcount <= CNT_HI);
    assign nbad_n  = nbad + {4'd0, unclean} - {4'd0, hist[LOSS_W-1]};

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            up_r   <= 1'b0;
            bad_p  <= 3'd0;
            snap   <= 8'd0;
            run    <= 8'd0;
            hist   <= '0;
            nbad   <= 5'd0;
            locked <= 1'b0;
            lost   <= 1'b0;
        end else begin
            up_r  <= s_up;
            bad_p <= bad_b;
            lost  <= 1'b0;
            if (!en) begin
                snap   <= div_b;
                run    <= 8'd0;
                hist   <= '0;
                nbad   <= 5'd0;
                locked <= 1'b0;
            end else if (locked) begin
                hist <= {hist[LOSS_W-2:0], unclean};
                nbad <= nbad_n;
                if (nbad_n >= NLOSS) begin
                    locked <= 1'b0;
                    lost   <= 1'b1;
                    hist   <= '0;
                    nbad   <= 5'd0;
                    run    <= 8'd0;
                    snap   <= div_b;
                end
            end else if (unclean) begin
                run  <= 8'd0;
                snap <= div_b;
            end else if (run == RUN_LAST) begin
                run  <= 8'd0;
                snap <= div_b;
                locked <= cnt_ok;      // 64 clean; the div count decides
            end else begin
                run <= run + 8'd1;
            end
        end
    end
endmodule
