// dcc_trim: the duty corrector's offset trim, a six-step successive approximation on cmp.
//
// The corrector (circuits/dcc.spice): a higher trim code raises out's settled duty at chop = 0;
// 100000 (mid-code) adds no offset; cmp = 1 when out's duty is above 50 % plus the comparator's
// own offset. chop swaps the integrator's input and output (and the trim with them), so the duty
// error that the integrator's offset and the trim leave flips sign with chop, and the
// comparator's offset does not (DR-8 as corrected by the second review, case 3).
//
// Step k (bit 5 first): set bit k, chop = 0, wait WAIT ref cycles, read cmp (r0); chop = 1,
// wait WAIT, read cmp and invert it (r1). The value read is cmp as the synchroniser held it two
// cycles before, so a reading sees the corrector WAIT - 2 cycles after its settings changed: WAIT
// is five integrator time constants plus those two.
//   r0 = r1:  both say the duty is above (1) or below (0) 50 %: clear bit k on 1, keep it on 0.
//   r0 != r1: the offset left is within the comparator's own: the search ends with bit k set
//             (the middle of the interval left) and the bits under it clear.
// After the sixth step or a disagreement: chop = 0, done = 1, trim held until clr.
// go = 0 before done aborts a search (the loop left lock): trim returns to mid-code, chop to 0,
// and the search starts again from bit 5 at the next go.
`timescale 1ns / 1ps

module dcc_trim #(
    parameter int WAIT = 6             // ref cycles a reading waits: cmp_s's 2 of synchroniser
                                       // latency and 5 integrator time constants (about 8 ns)
) (
    input  logic       ref_clk,
    input  logic       rst_n,          // ref_clk domain's reset, active low
    input  logic       go,             // run the search (loop locked, no trim override)
    input  logic       clr,            // forget a finished search (sequencer in RESET)
    input  logic       cmp,            // corrector's comparator, asynchronous
    output logic [5:0] trim,           // trim code to the corrector
    output logic       chop,           // corrector's chop
    output logic       done,           // search finished, trim final
    output logic       split           // the search ended on a disagreement of the two readings
);
    localparam logic [5:0]  MID   = 6'b100000;
    localparam logic [15:0] LASTW = 16'(WAIT - 1);

    typedef enum logic [1:0] {IDLE, READ0, READ1, FIN} st_t;
    st_t         st;
    logic [15:0] tmr;                  // ref cycles since the reading's settings were applied
    logic [2:0]  k;                    // bit under test
    logic        r0;                   // reading at chop = 0
    logic        cmp_s;                // cmp, synchronised
    logic        r1;                   // reading at chop = 1, inverted
    logic        agree;

    sync2 u_cmp (.clk(ref_clk), .rst_n(rst_n), .d(cmp), .q(cmp_s));

    assign r1    = ~cmp_s;
    assign agree = (r0 == r1);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            st    <= IDLE;
            tmr   <= 16'd0;
            k     <= 3'd5;
            r0    <= 1'b0;
            trim  <= MID;
            chop  <= 1'b0;
            done  <= 1'b0;
            split <= 1'b0;
        end else if (clr || (!go && st != FIN)) begin
            st    <= IDLE;
            tmr   <= 16'd0;
            k     <= 3'd5;
            trim  <= MID;
            chop  <= 1'b0;
            done  <= 1'b0;
            split <= 1'b0;
        end else begin
            case (st)
                IDLE: begin                        // go = 1: step 5 with bit 5 set (mid-code)
                    st   <= READ0;
                    tmr  <= 16'd0;
                    k    <= 3'd5;
                    trim <= MID;
                    chop <= 1'b0;
                end
                READ0: begin
                    if (tmr == LASTW) begin
                        r0   <= cmp_s;
                        chop <= 1'b1;
                        tmr  <= 16'd0;
                        st   <= READ1;
                    end else begin
                        tmr <= tmr + 16'd1;
                    end
                end
                READ1: begin
                    if (tmr != LASTW) begin
                        tmr <= tmr + 16'd1;
                    end else if (!agree) begin     // within the comparator's offset: stop
                        chop  <= 1'b0;
                        split <= 1'b1;
                        done  <= 1'b1;
                        st    <= FIN;
                    end else begin
                        trim[k] <= ~r0;            // duty above 50 %: the code is too high
                        chop    <= 1'b0;
                        tmr     <= 16'd0;
                        if (k == 3'd0) begin
                            done <= 1'b1;
                            st   <= FIN;
                        end else begin
                            trim[k - 3'd1] <= 1'b1;
                            k              <= k - 3'd1;
                            st             <= READ0;
                        end
                    end
                end
                default: ;                         // FIN: hold the code
            endcase
        end
    end
endmodule
