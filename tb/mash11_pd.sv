// mash11_pd: the MASH's p register input, for the loop decks.
//
// The loop bench registers p in kit flip-flops clocked by div (R-15), as the synthesised logic
// does, so the MASH under d_cosim gives the register's D input: rtl/mash11.sv's own p_next,
// read from the instance, with the register's reset and spread-off value 8. Its p port is left
// unused. The flops then make p at the edge where rtl/mash11.sv's p register would change.
`timescale 1ns / 1ps

module mash11_pd (
    input  logic        div_clk,  // MMD output, rising edge
    input  logic        rst_n,    // asynchronous reset, active low
    input  logic        spread,   // as mash11
    input  logic [23:0] frac,     // as mash11
    output logic [3:0]  p_d       // D of the p register: what p becomes at the next div_clk edge
);
    logic [3:0] p_unused;

    mash11 u (.div_clk(div_clk), .rst_n(rst_n), .spread(spread), .frac(frac), .p(p_unused));

    assign p_d = (!rst_n || !spread) ? 4'd8 : u.p_next;
endmodule
