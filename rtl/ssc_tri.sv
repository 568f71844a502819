// ssc_tri: the spread profile, a triangle of the MASH's fraction in the div_clk domain.
//
//   frac runs from top down to top - HALF x STEP and back in 2 x HALF divider cycles;
//   mean N = 23 + frac / 2^24 (mash11). In lock a divider cycle is a reference cycle on
//   average, so the defaults give 3,200 reference cycles (31.25 kHz at 100 MHz) and a depth of
//   1600 x 1258 = 2,012,800 LSB = 0.119972: from 1 - 2^-24 down to 0.880028, i.e. a mean ratio
//   of 23.99999994 down to 23.880028, a down-spread of 0.49988 % of 24.
//
// spread (to mash11): 0 = ratio exactly 24 (mash11 clears its accumulators); 1 = spreading.
// run = 1 starts the triangle at its top (frac = top, a ratio step of 6e-8 from 24: no
// disturbance of the loop). run = 0 lets the triangle finish its period and stops at the top,
// so switching spread off never steps the ratio by more than that either. hold = 1 (the loop is
// held for band search) stops it at once.
//
// top comes from the reference domain (FRAC_NOM) and changes only while the loop is held, when
// spread is 0. It must be at least the depth (HALF x STEP) so that frac never wraps below 0:
// lavssc_ctrl raises a smaller FRAC_NOM to the depth in the reference domain, so that the
// crossing carries a flop's output straight into frac with no logic between.
//
// The ramp's decisions (down: the next step goes down; last: the period's last cycle) are
// registered one cycle ahead from cnt, so that a step of frac is one 24-bit addition and a select.
`timescale 1ns / 1ps

module ssc_tri #(
    parameter int          HALF = 1600,       // divider cycles of each ramp (half the period)
    parameter logic [23:0] STEP = 24'd1258    // fraction LSB a cycle: 0.12 x 2^24 / 1600 = 1258.3
) (
    input  logic        div_clk,
    input  logic        rst_n,     // div_clk domain's reset, active low
    input  logic        run,       // spread requested (synchronised into div_clk)
    input  logic        hold,      // loop held (cal, synchronised): stop at once
    input  logic [23:0] top,       // fraction at the triangle's top (quasi-static)
    output logic [23:0] frac,      // fraction to mash11
    output logic        spread     // 1 while the triangle runs
);
    localparam logic [23:0] DEPTH = 24'(HALF * int'(STEP));   // fraction swing of a ramp
    localparam logic [15:0] LAST  = 16'(2 * HALF - 1);        // last cycle of the period
    localparam logic [15:0] TURN  = 16'(HALF);                // first cycle of the up ramp

    logic [15:0] cnt;              // position in the period, 0 at the top
    logic        down;             // cnt < TURN
    logic        last;             // cnt == LAST

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            spread <= 1'b0;
            cnt    <= 16'd0;
            down   <= 1'b1;
            last   <= 1'b0;
            frac   <= 24'd0;
        end else if (hold || !spread) begin
            spread <= run && !hold;
            cnt    <= 16'd0;
            down   <= 1'b1;                // cnt = 0 < TURN
            last   <= 1'b0;                // LAST >= 1
            frac   <= top;
        end else if (last) begin
            spread <= run;                 // back at the top: stop here if run has fallen
            cnt    <= 16'd0;
            down   <= 1'b1;
            last   <= 1'b0;
            frac   <= top;                 // exact return: top - STEP + STEP
        end else begin
            cnt    <= cnt + 16'd1;
            down   <= cnt + 16'd1 < TURN;
            last   <= cnt + 16'd1 == LAST;
            frac   <= down ? frac - STEP : frac + STEP;
        end
    end

`ifndef SYNTHESIS
`ifndef __ICARUS__
    // verilator lint_off SYNCASYNCNET
    // (the reset disables the property while it is asserted; not a flop's use)
    a_top_depth: assert property (@(posedge div_clk) disable iff (!rst_n) top >= DEPTH)
        else $error("triangle's top %0h under its depth %0h", top, DEPTH);
    // verilator lint_on SYNCASYNCNET
`endif
`endif
endmodule
