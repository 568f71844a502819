// regs: the APB register block (ref_clk domain), 32-bit registers at word addresses.
//
//   0x00 CTRL      bit0 start (leaves RESET; 0 returns to RESET), bit1 spread_en,
//                  bit2 auto_relock, bit3 band_ovr, bit4 icp_ovr, bit5 trim_ovr    reset 0
//   0x04 FRAC_NOM  [23:0] the spread triangle's top fraction (N = 23 + frac / 2^24);
//                  the loop sees a new value only while it is held            reset FFFFFF
//   0x08 BAND_OVR  [2:0] band when band_ovr = 1 (taken at the next band search) reset 0
//   0x0C ICP_OVR   [1:0] pump code when icp_ovr = 1                          reset 01
//   0x10 TRIM_OVR  [5:0] trim when trim_ovr = 1 (no search)                  reset 100000
//   0x14 STATUS    read only: bit0 lock, bit1 loss_of_lock (sticky, write 1 clears),
//                  bit2 cal_fail, bits 6:4 band, bits 13:8 trim, bits 19:16 state
//   0x18 CAL_INFO  read only: bits 9:0 the chosen band's count (div edges in 1.6 us at N = 16,
//                  10 MHz each), bit16 trim done, bit17 trim ended on a disagreement
// Unused bits read 0; writes to other addresses are ignored and they read 0.
// No wait states (pready = 1); a write takes effect in the access phase, prdata is valid in it.
`timescale 1ns / 1ps

module regs (
    input  logic        clk,            // ref_clk
    input  logic        rst_n,          // ref_clk domain's reset
    input  logic        psel, penable, pwrite,
    input  logic [7:0]  paddr,
    // verilator lint_off UNUSEDSIGNAL
    input  logic [31:0] pwdata,         // bits 31:24 unused: no register is that wide
    // verilator lint_on UNUSEDSIGNAL
    output logic [31:0] prdata,
    output logic        pready,
    // control to the logic
    output logic        start, spread_en, auto_relock, band_ovr, icp_ovr, trim_ovr,
    output logic [23:0] frac_nom,
    output logic [2:0]  band_ovr_code,
    output logic [1:0]  icp_ovr_code,
    output logic [5:0]  trim_ovr_code,
    // status from the logic
    input  logic        lock,
    input  logic        lost,           // one cycle: loss of lock
    input  logic        cal_fail,
    input  logic [2:0]  band,
    input  logic [5:0]  trim,
    input  logic [3:0]  state,
    input  logic [9:0]  cal_cnt,
    input  logic        trim_done,
    input  logic        trim_split
);
    localparam logic [7:0] A_CTRL = 8'h00, A_FRAC = 8'h04, A_BAND = 8'h08, A_ICP = 8'h0C,
                           A_TRIM = 8'h10, A_STAT = 8'h14,
                           A_INFO = 8'h18;

    logic wr;
    logic lol;                          // loss_of_lock, sticky

    assign wr     = psel && penable && pwrite;
    assign pready = 1'b1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {trim_ovr, icp_ovr, band_ovr, auto_relock, spread_en, start} <= 6'd0;
            frac_nom      <= 24'hFFFFFF;
            band_ovr_code <= 3'd0;
            icp_ovr_code  <= 2'b01;
            trim_ovr_code <= 6'b100000;
            lol           <= 1'b0;
        end else begin
            if (wr) begin
                case (paddr)
                    A_CTRL: {trim_ovr, icp_ovr, band_ovr, auto_relock, spread_en, start}
                                <= pwdata[5:0];
                    A_FRAC: frac_nom      <= pwdata[23:0];
                    A_BAND: band_ovr_code <= pwdata[2:0];
                    A_ICP:  icp_ovr_code  <= pwdata[1:0];
                    A_TRIM: trim_ovr_code <= pwdata[5:0];
                    default: ;
                endcase
            end
            // a loss in the same cycle as the clearing write stays set
            if (lost)
                lol <= 1'b1;
            else if (wr && paddr == A_STAT && pwdata[1])
                lol <= 1'b0;
        end
    end

    always_comb begin
        prdata = 32'd0;
        if (psel) begin
            case (paddr)
                A_CTRL: prdata[5:0]  = {trim_ovr, icp_ovr, band_ovr, auto_relock, spread_en, start};
                A_FRAC: prdata[23:0] = frac_nom;
                A_BAND: prdata[2:0]  = band_ovr_code;
                A_ICP:  prdata[1:0]  = icp_ovr_code;
                A_TRIM: prdata[5:0]  = trim_ovr_code;
                A_STAT: begin
                    prdata[0]     = lock;
                    prdata[1]     = lol;
                    prdata[2]     = cal_fail;
                    prdata[6:4]   = band;
                    prdata[13:8]  = trim;
                    prdata[19:16] = state;
                end
                A_INFO: begin
                    prdata[9:0] = cal_cnt;
                    prdata[16]  = trim_done;
                    prdata[17]  = trim_split;
                end
                default: ;
            endcase
        end
    end
endmodule
