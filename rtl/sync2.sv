// sync2: two-flop synchroniser for one level that crosses into clk's domain.
// The input must come straight from a flop of the sending domain (no logic in front of it);
// the first flop may go metastable and has a whole clk period to settle before the second.
// Reset is asynchronous (the domain's own synchronised reset) and clears both flops to RST.
`timescale 1ns / 1ps

module sync2 #(
    parameter logic RST = 1'b0        // value held in reset
) (
    input  logic clk,
    input  logic rst_n,               // the receiving domain's reset, active low
    input  logic d,                   // level from the other domain
    output logic q                    // d, two clk edges later
);
    logic meta;                       // first stage: may be metastable, read only by the second

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= RST;
            q    <= RST;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end
endmodule
