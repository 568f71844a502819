// rst_sync: reset synchroniser for one clock domain. The chip's reset (rst_n, active low)
// asserts at once and asynchronously; it is released on the second clk edge after rst_n rises,
// so every flop of the domain leaves reset on the same edge with a full period of recovery.
// While the domain's clock is stopped its flops stay in reset.
`timescale 1ns / 1ps

module rst_sync (
    input  logic clk,
    input  logic rst_n,               // asynchronous reset, active low
    output logic rst_sync_n           // the domain's reset: async assert, sync release
);
    logic meta;                       // first stage of the release

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta       <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            meta       <= 1'b1;
            rst_sync_n <= meta;
        end
    end
endmodule
