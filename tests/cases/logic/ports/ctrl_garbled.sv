// Test input of tests/test_logic.py, written here: a port declared as a wire, which the port
// reader does not read.
`timescale 1ns / 1ps
module lavssc_ctrl #(
    parameter int N = 1
) (
    input  logic ref_clk,
    input  wire  up
);
endmodule
