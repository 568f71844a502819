// mash11: second-order MASH 1-1 delta-sigma modulator for the fractional-N divider.
//
//   N = 23 + y,  y = c1 + c2 - c2(z^-1)  in {-1, 0, 1, 2}  ->  N in 22..25
//   p = N - 16 = 7 + y  in 6..9           (the MMD divides by 16 + 8 p3 + 4 p2 + 2 p1 + p0)
//   mean(N) = 23 + frac / 2^24
//
// Both accumulators are 24 bits. The second accumulator adds the first one's new residue
// (the sum, not the registered value), so the stages need no extra delay to cancel the first
// stage's error. Everything runs on div_clk, the MMD's output: p changes one clock-to-output
// delay after div_clk's rising edge and sets the modulus of the divider period that this edge
// begins. Reset is asynchronous (active low); p resets to 8 (N = 24, the nominal ratio).
//
// spread = 0 (spread off): the ratio is exactly 24, integer 24 and fraction 0, with both
// accumulators and the differentiator held clear; at 1 - 2^-24 the MASH would put a 23, 25 pair
// into the loop from cycle 5,793 on (second review, case 2). spread = 1: N = 23 + y as above.
//
// With frac = 24'hFFFFFF after reset the ratios are 23, 25, then 24 until cycle 5,793, where the
// second accumulator first borrows and a 23, 25 pair comes; such pairs then come at a rate of
// about n / 2^24 a cycle at cycle n (Icarus run of this module, 20,000 cycles: pairs at 5,793,
// 8,192, 10,033, 11,585, ...).
`timescale 1ns / 1ps

module mash11 (
    input  logic        div_clk,  // MMD output, rising edge
    input  logic        rst_n,    // asynchronous reset, active low
    input  logic        spread,   // 1: N = 23 + frac on average; 0: N = 24, accumulators clear
    input  logic [23:0] frac,     // fraction, N = 23 + frac / 2^24 on average
    output logic [3:0]  p         // modulus code to the MMD, p = N - 16
);
    logic [23:0] acc1, acc2;      // accumulator states
    logic        c2_d;            // second stage's carry, one cycle late (its differentiator)
    logic [24:0] s1, s2;          // sums with carry out
    logic [3:0]  p_next;

    assign s1 = {1'b0, acc1} + {1'b0, frac};
    assign s2 = {1'b0, acc2} + {1'b0, s1[23:0]};
    // p = 7 + c1 + c2 - c2_d: stays in 6..9, no wrap in 4 bits
    assign p_next = 4'd7 + {3'd0, s1[24]} + {3'd0, s2[24]} - {3'd0, c2_d};

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1 <= 24'd0;
            acc2 <= 24'd0;
            c2_d <= 1'b0;
            p    <= 4'd8;
        end else if (!spread) begin
            acc1 <= 24'd0;
            acc2 <= 24'd0;
            c2_d <= 1'b0;
            p    <= 4'd8;
        end else begin
            acc1 <= s1[23:0];
            acc2 <= s2[23:0];
            c2_d <= s2[24];
            p    <= p_next;
        end
    end
endmodule
