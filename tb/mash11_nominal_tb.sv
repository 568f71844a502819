// mash11_nominal_tb: the MASH spreading at the fraction 1 - 2^-24 (how the first step ran it),
// 20,000 divider cycles. Prints the cycles where the ratio is not 24 after start-up (24, 23, 25:
// the pipeline's fill, then the first pair): the phase pulses of the second review's case 2.
// Run: make tb-mash (Icarus).
`timescale 1ns / 1ps
module mash11_nominal_tb;
    logic clk = 0, rst_n = 0;
    logic [3:0] p;
    integer n, pairs;
    mash11 dut (.div_clk(clk), .rst_n(rst_n), .spread(1'b1), .frac(24'hFFFFFF), .p(p));
    always #5 clk = ~clk;          // 100 MHz divider output
    initial begin
        pairs = 0;
        #12 rst_n = 1;
        for (n = 1; n <= 20000; n++) begin
            @(posedge clk); #1;
            if ($isunknown(p)) begin
                $display("FAIL: p unknown at cycle %0d", n);
                $fatal(1);
            end
            if (n > 3 && p != 4'd8) begin
                $display("cycle %0d: N = %0d", n, 16 + p);
                if (p == 4'd7) pairs++;
            end
        end
        $display("ratio pairs 23, 25 after start-up in 20000 cycles: %0d", pairs);
        $finish;
    end
endmodule
