// mash11: second-order MASH 1-1 delta-sigma modulator, pipelined, for the fractional-N divider.
//
//   N = 23 + y,  y = c1(z^-1) + c2 - c2(z^-1)  in {-1, 0, 1, 2}  ->  N in 22..25
//   p = N - 16 = 7 + y  in 6..9           (the MMD divides by 16 + 8 p3 + 4 p2 + 2 p1 + p0)
//   mean(N) = 23 + frac / 2^24
//
// Both accumulators are 24 bits. The second accumulator adds the first one's registered residue
// (acc1, the residue one cycle late), so each 24-bit addition has a clock period of its own; the
// first stage's carry is delayed by the same cycle (c1_d) so that the second stage still cancels
// the first stage's error: Y = z^-1 X - (1 - z^-1)^2 E2, the unpipelined MASH's noise transfer
// with the signal one cycle later. Everything runs on div_clk, the MMD's output: p changes one
// clock-to-output delay after div_clk's rising edge and sets the modulus of the divider period
// that this edge begins. Reset is asynchronous (active low); p resets to 8 (N = 24, the nominal
// ratio).
//
// spread = 0 (spread off): the ratio is exactly 24, integer 24 and fraction 0, with both
// accumulators and the differentiator held clear and c1_d held at 1, so that the code the
// pipeline holds is N = 24 as well; at 1 - 2^-24 the MASH would put a 23, 25 pair into the loop
// from cycle 5,793 on (second review, case 2). spread = 1: N = 23 + y as above. The first code
// after spread rises is that 24 (the pipeline's fill), then the unpipelined MASH's sequence
// follows exactly, one divider cycle later; so the spread's start steps the ratio no more than
// before. When spread falls the last code in the pipeline is dropped, as the accumulators'
// residues are: the phase left behind stays under a VCO period either way.
//
// With frac = 24'hFFFFFF after reset the ratios are 24, 23, 25, then 24 until cycle 5,794, where
// the second accumulator's first borrow shows and a 23, 25 pair comes; such pairs then come at a
// rate of about n / 2^24 a cycle at cycle n (Icarus run of the unpipelined module, 20,000
// cycles: pairs at 5,793, 8,192, 10,033, 11,585, ...; each one cycle later here).
`timescale 1ns / 1ps

module mash11 (
    input  logic        div_clk,  // MMD output, rising edge
    input  logic        rst_n,    // asynchronous reset, active low
    input  logic        spread,   // 1: N = 23 + frac on average; 0: N = 24, accumulators clear
    input  logic [23:0] frac,     // fraction, N = 23 + frac / 2^24 on average
    output logic [3:0]  p         // modulus code to the MMD, p = N - 16
);
    logic [23:0] acc1, acc2;      // accumulator states
    logic        c1_d;            // first stage's carry, one cycle late (the pipeline's delay)
    logic        c2_d;            // second stage's carry, one cycle late (its differentiator)
    logic [24:0] s1, s2;          // sums with carry out
    logic [3:0]  p_next;

    assign s1 = {1'b0, acc1} + {1'b0, frac};
    assign s2 = {1'b0, acc2} + {1'b0, acc1};
    // p = 7 + c1_d + c2 - c2_d: stays in 6..9, no wrap in 4 bits
    assign p_next = 4'd7 + {3'd0, c1_d} + {3'd0, s2[24]} - {3'd0, c2_d};

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1 <= 24'd0;
            acc2 <= 24'd0;
            c1_d <= 1'b1;
            c2_d <= 1'b0;
            p    <= 4'd8;
        end else if (!spread) begin
            acc1 <= 24'd0;
            acc2 <= 24'd0;
            c1_d <= 1'b1;
            c2_d <= 1'b0;
            p    <= 4'd8;
        end else begin
            acc1 <= s1[23:0];
            acc2 <= s2[23:0];
            c1_d <= s1[24];
            c2_d <= s2[24];
            p    <= p_next;
        end
    end
endmodule
