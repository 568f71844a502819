// band_cal: counter-based band search at vcp = vdd/2 (cal = 1, the loop held), N = 16.
//
// A count is the number of div_clk edges in WINDOW ref cycles: with the defaults
// 160 x 10 ns = 1.6 us and N = 16, count = f_vco x 1e-7, one count per 10 MHz. The target
// 2.394 GHz (the middle of the 0.5 % down-spread) is 239.4 counts: TARGET_X10 = 2394 is ten
// times it, and each count's error is |10 x count - TARGET_X10| (in MHz with the defaults).
//
// Code 0 is the highest band. Three binary decisions, bit 2 first: count the trial code; a
// count above the target (too fast) keeps the bit (a slower band is wanted). The fourth count
// is the other band of the last pair: the neighbour of the last trial toward the target (its
// code + 1 when it counted fast, - 1 when slow); when that is code 0 it was never counted, and
// when the last trial is code 7 counting fast there is none (three counts only). Every count
// is kept: the band chosen is the one whose count is nearest the target among all of them
// (DR-1; second review, case 1), the first counted on a tie. fail = 1 when even that one is
// more than MAX_ERR_X10 from the target: no band reaches it at vdd/2 (DR-2), CAL_FAIL.
//
// A count's error and side (hi) are registered in a state of their own (ERROR, one ref cycle
// between WAITING and DECIDE), so that the multiply by ten and the subtractions have a reference
// period, and DECIDE's comparison and selects another: 40 ns on a search of about 8.4 us.
//
// Crossing: the ref side opens a window (win, a flop) for WINDOW cycles; the div side counts
// the edges while its synchronised copy is high and raises cnt_done when it falls; the ref side
// reads the held count after cnt_done's synchronised rising edge. A div_clk that does not run
// gives no edge within DONE_TO ref cycles: the count reads 0 (the farthest possible).
`timescale 1ns / 1ps

module band_cal #(
    parameter int WINDOW      = 160,   // ref cycles a count
    parameter int SETTLE      = 16,    // ref cycles after a band change before counting
    parameter int TARGET_X10  = 2394,  // ten times the target count
    parameter int MAX_ERR_X10 = 40,    // largest error of the chosen band (10 x counts)
    parameter int DONE_TO     = 64     // ref cycles to wait for the div side's count
) (
    input  logic       ref_clk,
    input  logic       rst_ref_n,      // ref_clk domain's reset
    input  logic       div_clk,
    input  logic       rst_div_n,      // div_clk domain's reset
    input  logic       start,          // one ref cycle: search from the beginning
    output logic [2:0] code,           // band under count; the chosen band once done
    output logic       done,           // one ref cycle: code chosen (or fail)
    output logic       fail,           // no band within MAX_ERR_X10 of the target (valid at done)
    output logic       fast,           // the chosen band counted above the target
    output logic [9:0] best_cnt        // the chosen band's count
);
    localparam logic [15:0] W_LAST = 16'(WINDOW - 1);
    localparam logic [15:0] S_LAST = 16'(SETTLE - 1);
    localparam logic [15:0] T_LAST = 16'(DONE_TO - 1);
    localparam logic [15:0] TGT    = 16'(TARGET_X10);
    localparam logic [15:0] MAXE   = 16'(MAX_ERR_X10);

    // ---------------- div_clk side: the counter ----------------
    logic       win_s, win_d;          // window, synchronised, and one edge later
    logic [9:0] cnt;                   // div_clk edges in the window (saturates)
    logic       cnt_done;              // window over, cnt held
    logic       win;                   // ref side's window (a flop)

    sync2 u_win (.clk(div_clk), .rst_n(rst_div_n), .d(win), .q(win_s));

    always_ff @(posedge div_clk or negedge rst_div_n) begin
        if (!rst_div_n) begin
            win_d    <= 1'b0;
            cnt      <= 10'd0;
            cnt_done <= 1'b0;
        end else begin
            win_d    <= win_s;
            cnt_done <= !win_s && (cnt_done || win_d);
            if (win_s)
                cnt <= !win_d ? 10'd1 : ((cnt == 10'h3FF) ? cnt : cnt + 10'd1);
        end
    end

    // ---------------- ref_clk side: the search ----------------
    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, WAITING, ERROR, DECIDE} st_t;
    st_t         st;
    logic [15:0] tmr;
    logic [1:0]  n;                    // count number 0..3
    logic [2:0]  trial;                // code under count
    logic [9:0]  got;                  // the count just read
    logic        done_s, done_d;       // cnt_done synchronised, and one cycle later
    logic [15:0] x10;                  // 10 x got
    logic        hi_c;                 // got above the target
    logic [15:0] err_c;                // |10 x got - target|
    logic        hi;                   // hi_c, registered in ERROR
    logic [15:0] err;                  // err_c, registered in ERROR
    logic [15:0] best_err;
    logic [2:0]  best_code;
    logic        best_fast;
    logic [2:0]  nb;                   // the fourth count's code
    logic        nb_none;              // no fourth count

    sync2 u_done (.clk(ref_clk), .rst_n(rst_ref_n), .d(cnt_done), .q(done_s));

    assign x10     = {3'd0, got, 3'b000} + {5'd0, got, 1'b0};
    assign hi_c    = x10 > TGT;
    assign err_c   = hi_c ? x10 - TGT : TGT - x10;
    assign nb_none = hi && trial == 3'd7;
    assign nb      = hi ? trial + 3'd1 : trial - 3'd1;

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            st        <= IDLE;
            tmr       <= 16'd0;
            n         <= 2'd0;
            trial     <= 3'd4;
            got       <= 10'd0;
            hi        <= 1'b0;
            err       <= 16'd0;
            win       <= 1'b0;
            done_d    <= 1'b0;
            best_err  <= 16'hFFFF;
            best_code <= 3'd4;
            best_fast <= 1'b0;
            best_cnt  <= 10'd0;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            done_d <= done_s;
            done   <= 1'b0;
            if (start) begin
                st       <= SETTLING;
                tmr      <= 16'd0;
                n        <= 2'd0;
                trial    <= 3'b100;
                win      <= 1'b0;
                best_err <= 16'hFFFF;
                fail     <= 1'b0;
            end else begin
                case (st)
                    SETTLING: begin
                        tmr <= tmr + 16'd1;
                        if (tmr == S_LAST) begin
                            win <= 1'b1;
                            tmr <= 16'd0;
                            st  <= COUNTING;
                        end
                    end
                    COUNTING: begin
                        tmr <= tmr + 16'd1;
                        if (tmr == W_LAST) begin
                            win <= 1'b0;
                            tmr <= 16'd0;
                            st  <= WAITING;
                        end
                    end
                    WAITING: begin
                        tmr <= tmr + 16'd1;
                        if (done_s && !done_d) begin
                            got <= cnt;        // held on the div side since cnt_done rose
                            st  <= ERROR;
                        end else if (tmr == T_LAST) begin
                            got <= 10'd0;      // div_clk not running
                            st  <= ERROR;
                        end
                    end
                    ERROR: begin
                        hi  <= hi_c;
                        err <= err_c;
                        st  <= DECIDE;
                    end
                    DECIDE: begin
                        tmr <= 16'd0;
                        if (err < best_err) begin
                            best_err  <= err;
                            best_code <= trial;
                            best_fast <= hi;
                            best_cnt  <= got;
                        end
                        n <= n + 2'd1;
                        case (n)
                            2'd0: begin trial <= {hi, 2'b10};          st <= SETTLING; end
                            2'd1: begin trial <= {trial[2], hi, 1'b1}; st <= SETTLING; end
                            2'd2: begin
                                if (nb_none) begin
                                    st <= IDLE;
                                    done <= 1'b1;
                                    fail <= ((err < best_err) ? err : best_err) > MAXE;
                                end else begin
                                    trial <= nb;
                                    st    <= SETTLING;
                                end
                            end
                            default: begin
                                st   <= IDLE;
                                done <= 1'b1;
                                fail <= ((err < best_err) ? err : best_err) > MAXE;
                            end
                        endcase
                    end
                    default: ;                 // IDLE
                endcase
            end
        end
    end

    // the chosen band once a search has ended (IDLE), the band under count during it
    always_comb begin
        code = (st == IDLE) ? best_code : trial;
        fast = best_fast;
    end
endmodule
