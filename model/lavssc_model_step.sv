// lavssc_model_step: the model from a preset with a phase step (benches/parts/agree.py).
// The loop bench's settling run starts the transistor loop from a preset band and vctrl with
// div early at the first compared ref edge; this run starts the model the same way, so that the
// two phase-error responses can be laid over each other. The logic runs unchanged: reset, then
// CTRL.start with CTRL.band_ovr (BAND_OVR = +band; icp at its reset code 01, spread off), so
// that the sequencer goes from BIAS straight to ACQ on that band. BIAS holds cal = 1, which
// forces vcp toward vdd/2 through r_cal, and the VCO's phase against ref is whatever the run
// from reset made it. So at the ref edge that releases the PFD (en has risen; the model takes
// it at this edge and compares from the next), the driver sets the model's state as the
// settling run's deck starts: every filter node (C1's node nz, vcp, vctrl) at +vpreset, and the
// MMD's period in progress ending so that div rises +pe0 (s, negative: div early) from the next
// ref edge, the first compared one. Until that edge no pump current flows and the filter's
// nodes sit at one voltage, so the VCO runs at f(band, vpreset) exactly and the period's end
// follows from that frequency. The state is set through hierarchical references into
// lavssc_model (x, cyc, n_mod, the event times), which stays unchanged; the bench checks that
// the first compared phase error comes out as +pe0.
// Trace (+trace=FILE), from the first compared ref edge on:
//   r T_S VCTRL VCP   at each ref rising edge        d T_S   at each div rising edge
// and on stdout `release_t = T`, `first_ref_t = T`, `preset_band = B`, `preset_vctrl_v = V`.
// It ends after +cycles compared ref edges and one more reference cycle: a count, not a time.
`timescale 1ns / 1ps

module lavssc_model_step;
    logic        rst_n = 0, psel = 0, penable = 0, pwrite = 0;
    logic [7:0]  paddr = 0;
    logic [31:0] pwdata = 0, prdata;
    logic        pready, ref_clk, div_clk, lock, cal_fail, cal, en, pd, chop;
    logic [2:0]  band;
    logic [1:0]  icp;
    logic [3:0]  p;
    logic [5:0]  trim;
    real         t_s, vcp_v, vctrl_v, nz_v, f_vco_hz, vco_cycles;

    lavssc_model u_model (
        .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .ref_clk,
        .vco_df_hz(0.0), .loop_open(1'b0), .dcc_err_pct(0.0), .dcc_lsb_pct(0.1),
        .dcc_off_int_pct(0.0), .dcc_off_cmp_pct(0.0),
        .t_s, .vcp_v, .vctrl_v, .nz_v, .f_vco_hz, .vco_cycles, .div_clk,
        .lock, .cal_fail, .cal, .en, .pd, .chop, .band, .icp, .p, .trim);

    // lavssc_model's event list (its ev_t): the indices that the preset touches
    localparam int E_DIV_R = 4, E_UP_ON = 9, E_DN_ON = 10, E_RESET = 11, E_OFF = 12;
    localparam real INF = 1.0e30;
    localparam int  N_SPREAD_OFF = 24;    // 16 + p, p = 8 with spread off

    task automatic apb_write(input logic [7:0] a, input logic [31:0] d);
        @(negedge ref_clk); psel = 1; pwrite = 1; paddr = a; pwdata = d;
        @(negedge ref_clk); penable = 1;
        @(negedge ref_clk); psel = 0; penable = 0; pwrite = 0;
    endtask

    int    fd = 0, n_cyc, b_pre, n_ref = 0;
    real   v_pre, pe0, t_rel = 0.0, t_ref, t_div, f0, tm;
    bit    armed = 0;
    string trace;

    // the trace, from the first compared ref edge on; the loop must stay on its band in ACQ or
    // LOCKED (cal = 0, en = 1) throughout, or the comparison has no meaning
    always @(posedge ref_clk) if (armed && t_s > t_rel + 1e-12) begin
        if (cal || !en || band != 3'(b_pre))
            $fatal(1, "lavssc_model_step: the loop left ACQ/LOCKED (cal %0d, en %0d, band %0d) at %.3f us, after %0d compared cycles",
                   cal, en, band, t_s * 1e6, n_ref);
        $fwrite(fd, "r %.15e %.9f %.9f\n", t_s, vctrl_v, vcp_v);
        n_ref++;
    end
    always @(posedge div_clk) if (armed && t_s > t_rel + 1e-12) $fwrite(fd, "d %.15e\n", t_s);

    initial begin
        if (!$value$plusargs("trace=%s", trace)) $fatal(1, "lavssc_model_step: no +trace=FILE");
        if (!$value$plusargs("band=%d", b_pre) || b_pre < 0 || b_pre > 7)
            $fatal(1, "lavssc_model_step: no +band=0..7");
        if (!$value$plusargs("vpreset=%f", v_pre)) $fatal(1, "lavssc_model_step: no +vpreset=V");
        if (!$value$plusargs("pe0=%f", pe0) || pe0 >= 0.0 || pe0 < -5e-9)
            $fatal(1, "lavssc_model_step: no +pe0=S, div early by under half a period (< 0)");
        if (!$value$plusargs("cycles=%d", n_cyc) || n_cyc < 1)
            $fatal(1, "lavssc_model_step: no +cycles=N");
        fd = $fopen(trace, "w");
        if (fd == 0) $fatal(1, "lavssc_model_step: cannot write %s", trace);
        repeat (5) @(posedge ref_clk);
        rst_n = 1;
        apb_write(8'h08, 32'(b_pre));                 // BAND_OVR
        apb_write(8'h00, 32'b01001);                  // CTRL: start, band_ovr; spread off
        wait (en == 1'b1);
        @(posedge ref_clk);                           // the edge that releases the PFD
        t_rel = t_s;
        t_ref = 1.0 / u_model.f_ref;
        tm = u_model.t;                               // the model's state is already at tm
        if (cal || band != 3'(b_pre) || p != 4'd8)
            $fatal(1, "lavssc_model_step: at the release cal %0d, band %0d, p %0d", cal, band, p);
        // the filter at the preset, every node
        u_model.x[0] = v_pre;
        u_model.x[1] = v_pre;
        u_model.x[2] = v_pre;
        // no PFD state from before the preset (a div edge on the release edge itself)
        u_model.up = 0; u_model.dn = 0; u_model.up_on = 0; u_model.dn_on = 0;
        u_model.ev[E_UP_ON] = INF; u_model.ev[E_DN_ON] = INF;
        u_model.ev[E_RESET] = INF; u_model.ev[E_OFF] = INF;
        // the MMD's period in progress ends t_mmd before div's edge at t_div
        t_div = t_rel + t_ref + pe0;
        f0 = u_model.f_of(int'(band), v_pre);
        if (t_div - u_model.t_mmd - tm <= 0.0 || f0 * (t_div - u_model.t_mmd - tm) > N_SPREAD_OFF)
            $fatal(1, "lavssc_model_step: div's first edge cannot be placed %.1f ps from ref's",
                   pe0 * 1e12);
        u_model.ev[E_DIV_R] = INF;                    // a period end found in the last step
        u_model.n_mod = N_SPREAD_OFF;
        u_model.cyc = N_SPREAD_OFF - f0 * (t_div - u_model.t_mmd - tm);
        $display("release_t = %.15e", t_rel);
        $display("first_ref_t = %.15e", t_rel + t_ref);
        $display("preset_band = %0d", band);
        $display("preset_vctrl_v = %.9f", v_pre);
        armed = 1;
        wait (n_ref >= n_cyc);
        @(posedge ref_clk);
        armed = 0;
        $fclose(fd);
        fd = 0;
        $finish;
    end
endmodule
