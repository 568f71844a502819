// reset_x_tb: lavssc_ctrl through reset in Icarus, ref_clk and div_clk running (and refd, divd
// 1.5 ns behind them), every input driven to a known level. Counts the outputs that are x or z
// (any bit) at any of these checks: 20 ref cycles after the first release of rst_n; 1 ns into
// a second reset asserted mid-cycle while the sequencer runs (band search); 20 ref cycles after
// its release; and prdata during an APB read of every register after that. Prints
// reset_x_outputs = N and the names of the outputs counted; exits with an error when N > 0.
`timescale 1ns / 1ps
module reset_x_tb;
    logic        ref_clk = 1'b0, div_clk = 1'b0, refd, divd;
    logic        rst_n = 1'b0;
    logic        up = 1'b0, dn = 1'b0, cmp = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = 8'd0;
    logic [31:0] pwdata = 32'd0;
    logic [31:0] prdata;
    logic        pready, pd, cal, en, chop, lock, cal_fail;
    logic [2:0]  band;
    logic [1:0]  icp;
    logic [3:0]  p;
    logic [5:0]  trim;

    localparam int NOUT = 12;
    logic [NOUT-1:0] bad = '0;         // one bit an output: seen x or z
    string names [NOUT] = '{"prdata", "pready", "pd", "cal", "en", "band", "icp", "p", "trim",
                            "chop", "lock", "cal_fail"};

    always #5     ref_clk = ~ref_clk;  // 100 MHz
    always #3.25  div_clk = ~div_clk;  // 154 MHz: the divider at N = 16 in band search
    assign #1.5 refd = ref_clk;
    assign #1.5 divd = div_clk;

    lavssc_ctrl dut (.*);

    task automatic check(input string when);
        logic [NOUT-1:0] now;
        now = {$isunknown(prdata), $isunknown(pready), $isunknown(pd), $isunknown(cal),
               $isunknown(en), $isunknown(band), $isunknown(icp), $isunknown(p),
               $isunknown(trim), $isunknown(chop), $isunknown(lock), $isunknown(cal_fail)};
        // bit NOUT-1 is prdata: reverse into names' order
        for (int i = 0; i < NOUT; i++)
            if (now[NOUT - 1 - i]) begin
                if (!bad[i]) $display("unknown: %s (%s)", names[i], when);
                bad[i] = 1'b1;
            end
    endtask

    task automatic apb_write(input logic [7:0] a, input logic [31:0] d);
        @(posedge ref_clk) #1; psel = 1; pwrite = 1; paddr = a; pwdata = d;
        @(posedge ref_clk) #1; penable = 1;
        @(posedge ref_clk) #1; psel = 0; penable = 0; pwrite = 0;
    endtask

    task automatic apb_read_check(input logic [7:0] a);
        @(posedge ref_clk) #1; psel = 1; pwrite = 0; paddr = a;
        @(posedge ref_clk) #1; penable = 1;
        #2 check($sformatf("read of 0x%02h", a));
        @(posedge ref_clk) #1; psel = 0; penable = 0;
    endtask

    initial begin
        int n;
        #103 rst_n = 1'b1;                               // first release, mid-cycle
        repeat (20) @(posedge ref_clk);
        #1 check("after the first reset");
        apb_write(8'h00, 32'h1);                        // start: BIAS, then band search
        #3000.3 rst_n = 1'b0;                            // second reset, mid-cycle, in CAL
        #1 check("during the second reset");
        #96.1 rst_n = 1'b1;
        repeat (20) @(posedge ref_clk);
        #1 check("after the second reset");
        for (int a = 0; a <= 8'h18; a += 4) apb_read_check(8'(a));
        n = 0;
        for (int i = 0; i < NOUT; i++) n += bad[i];
        $display("reset_x_outputs = %0d", n);
        if (n > 0) $fatal(1, "outputs unknown after reset");
        $finish;
    end
endmodule
