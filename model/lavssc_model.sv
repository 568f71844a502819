// lavssc_model: the real-number model of lavssc's analog side around the logic, lavssc_ctrl,
// which runs inside it unchanged (architecture: Model). Verilator, --timing: one process steps
// the analog state from event to event in real seconds and drives the logic's clocks and
// inputs at those times.
//
// Parameters: a text file (+params=FILE), one `name value` a line, plus the tables
//   `vco BAND VCTRL F_HZ` (the VCO part's f(band, vctrl) table) and
//   `pump VCP G_UP G_DN` (the pump's up and dn currents over vcp, relative to vdd/2),
// written by benches/parts/model.py from the same corner's block benches. A missing parameter
// stops the run ($fatal): none is defaulted.
//
// The equations (SI units throughout; t in seconds):
//   PFD      tri-state: up rises at ref's rising edge, dn at div's; once both are up, both fall
//            t_rst later (the PFD's reset delay). Each pump branch follows its PFD output t_dz
//            late, and a lead shorter than t_dz is lost: the earlier branch then starts with
//            the later one (the dead zone). en = 0 holds both flops reset at once; en = 1 takes
//            effect at a ref rising edge, and that edge is not compared (retimed in the PFD).
//   pump     i_p = up_on I_up[icp] g_up(vcp) - dn_on I_dn[icp] g_dn(vcp) into vcp; g from the
//            pump table, zero within 0.1 V of the rails (compliance); i_p = 0 when cal = 1 (both
//            currents steered into the dump node) or pd = 1.
//   cal      cal = 1 (and pd = 0): vcp forced to vdd/2 through r_cal, the forcing impedance.
//   filter   C1 dv1/dt = (v2 - v1) / R1                                   v1: C1's node (nz)
//            C2 dv2/dt = i_p - (v2 - v1) / R1 - (v2 - v3) / R3 + g_cal (vdd/2 - v2)   v2: vcp
//            C3 dv3/dt = (v2 - v3) / R3                                   v3: vctrl
//            C2 includes vcp's wire load, C3 the MIM C3, vctrl's wire load and the varactors'
//            load c_var(v3) (three measured points, linear between), taken at each step's start.
//   VCO      f = f_table(band, v3) + vco_df_hz, linear between the table's points;
//            linearised over a step as f = f0 + K (v3 - v3(0)), so that the VCO's phase,
//            cycles = integral f dt, is one more state of the same linear system.
//   exact    w = [v1 v2 v3 q 1], q = integral v3 dt: w' = F w with the input constant between
//            events, so w(t + h) = exp(F h) w(t) (scaling and squaring of the Taylor series,
//            |F h| / 2^s <= 1/8, ten terms: error under 1e-17), and the cycles over the step
//            are (f0 - K v3(0)) h + K q(h).
//   MMD      a period of N = 16 + p VCO cycles; its end is the VCO's N-th cycle, found in the
//            step by Newton's method on the same exponential; div rises t_mmd after it. p is
//            read t_pread after div's rising edge (the MMD reads its p bits late in the period,
//            mmd.spice: 0 to 4.0 ns after div rose) and sets the modulus of that period.
//   refd, divd  ref and div through the PFD's delay lines, t_refd and t_divd.
//   dcc      a static stand-in for the corrector's comparator: cmp = 1 when
//            dcc_err + s (dcc_off_int + (trim - 32) dcc_lsb) + dcc_off_cmp > 0, s = +1 at chop = 0
//            and -1 at chop = 1: the chop swaps the integrator's input and output, and the trim
//            DAC inside the chopper with them (circuits/dcc.spice), so the integrator's offset
//            and the trim flip sign with chop; the comparator's offset and dcc_err (a duty error
//            that the chop does not flip) do not.
`timescale 1ns / 1fs

module lavssc_model (
    input  logic        rst_n,
    input  logic        psel, penable, pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        ref_clk,       // the 100 MHz reference, for the APB driver
    // knobs of a bench
    input  real         vco_df_hz,     // added to the VCO's frequency
    input  logic        loop_open,     // 1: the pump is disconnected from the filter
    input  real         dcc_err_pct,   // a duty error that chop does not flip, %
    input  real         dcc_lsb_pct,   // duty moved by one trim step, %
    input  real         dcc_off_int_pct, dcc_off_cmp_pct,   // integrator and comparator offsets
    // what a bench observes
    output real         t_s,           // analog time, s
    output real         vcp_v, vctrl_v, nz_v,
    output real         f_vco_hz,      // the VCO's frequency now
    output real         vco_cycles,    // the VCO's cycles since t = 0
    output logic        div_clk,
    output logic        lock, cal_fail, cal, en, pd, chop,
    output logic [2:0]  band,
    output logic [1:0]  icp,
    output logic [3:0]  p,
    output logic [5:0]  trim
);
    // ---------------------------------------------------------------------------------------
    // the logic, unchanged
    logic up, dn, refd, divd, cmp;
    lavssc_ctrl u_ctrl (
        .ref_clk, .div_clk, .rst_n, .up, .dn, .refd, .divd, .cmp,
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .pd, .cal, .en, .band, .icp, .p, .trim, .chop, .lock, .cal_fail);

    // ---------------------------------------------------------------------------------------
    // parameters (from the file)
    localparam int NV = 32, NP = 16;       // most table points per band / in the pump table
    localparam real T_PREAD = 0.5e-9;      // p read this long after div's rising edge
    localparam real H_MAX = 1.0e-9;        // longest step: the VCO's linearisation and the MMD
    localparam real INF = 1.0e30;
    real vdd, f_ref, r1, c1, c2, r3, c3, cw_vcp, cw_vctrl, r_cal;
    real cvar_0v4, cvar_mid, cvar_1v3;
    real i_up[4], i_dn[4];
    real t_rst, t_dz, t_refd, t_divd, t_mmd;
    real vt_v[NV], vt_f[8][NV];            // VCO table: vctrl points, f per band
    int  n_vt;
    real pt_v[NP], pt_up[NP], pt_dn[NP];   // pump table
    int  n_pt;

    // every scalar that the file must give
    localparam string NEED[26] = '{"vdd", "f_ref", "r1", "c1", "c2", "r3", "c3", "cw_vcp",
        "cw_vctrl", "r_cal", "cvar_0v4", "cvar_mid", "cvar_1v3", "i_up_00", "i_dn_00", "i_up_01",
        "i_dn_01", "i_up_10", "i_dn_10", "i_up_11", "i_dn_11", "t_rst", "t_dz", "t_refd",
        "t_divd", "t_mmd"};

    function automatic bit have(input string name, input string got[$]);
        foreach (got[i]) if (got[i] == name) return 1;
        return 0;
    endfunction

    task automatic load_params(input string path);
        int fd, n, b, k;
        string line, key;
        string got[$];
        real v, a, c;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "lavssc_model: cannot open the parameter file %s", path);
        n_vt = 0; n_pt = 0;
        while ($fgets(line, fd)) begin
            if (line.len() == 0 || line.substr(0, 0) == "#") continue;
            key = "";
            n = $sscanf(line, "%s", key);
            if (n < 1 || key == "") continue;
            if (key == "vco") begin
                if ($sscanf(line, "%s %d %f %f", key, b, v, a) != 4 || b < 0 || b > 7)
                    $fatal(1, "lavssc_model: bad vco line: %s", line);
                // points come in vctrl order, every band at the same vctrl points
                k = 0;
                while (k < n_vt && vt_v[k] != v) k++;
                if (k == n_vt) begin
                    if (n_vt == NV) $fatal(1, "lavssc_model: more than %0d vctrl points", NV);
                    vt_v[n_vt] = v; n_vt++;
                end
                vt_f[b][k] = a;
                got.push_back($sformatf("vco_%0d_%0d", b, k));
                continue;
            end
            if (key == "pump") begin
                if ($sscanf(line, "%s %f %f %f", key, v, a, c) != 4 || n_pt == NP)
                    $fatal(1, "lavssc_model: bad pump line: %s", line);
                pt_v[n_pt] = v; pt_up[n_pt] = a; pt_dn[n_pt] = c; n_pt++;
                continue;
            end
            if ($sscanf(line, "%s %f", key, v) != 2) continue;   // a text field (corner, source)
            got.push_back(key);
            case (key)
                "vdd": vdd = v;            "f_ref": f_ref = v;
                "r1": r1 = v;              "c1": c1 = v;
                "c2": c2 = v;              "r3": r3 = v;
                "c3": c3 = v;              "cw_vcp": cw_vcp = v;
                "cw_vctrl": cw_vctrl = v;  "r_cal": r_cal = v;
                "cvar_0v4": cvar_0v4 = v;  "cvar_mid": cvar_mid = v;
                "cvar_1v3": cvar_1v3 = v;
                "i_up_00": i_up[0] = v;    "i_dn_00": i_dn[0] = v;
                "i_up_01": i_up[1] = v;    "i_dn_01": i_dn[1] = v;
                "i_up_10": i_up[2] = v;    "i_dn_10": i_dn[2] = v;
                "i_up_11": i_up[3] = v;    "i_dn_11": i_dn[3] = v;
                "t_rst": t_rst = v;        "t_dz": t_dz = v;
                "t_refd": t_refd = v;      "t_divd": t_divd = v;
                "t_mmd": t_mmd = v;
                default: ;
            endcase
        end
        $fclose(fd);
        foreach (NEED[i]) if (!have(NEED[i], got))
            $fatal(1, "lavssc_model: %s gives no %s", path, NEED[i]);
        if (n_vt < 2) $fatal(1, "lavssc_model: %s holds no VCO table", path);
        for (int bb = 0; bb < 8; bb++) for (int kk = 0; kk < n_vt; kk++)
            if (!have($sformatf("vco_%0d_%0d", bb, kk), got))
                $fatal(1, "lavssc_model: the VCO table lacks band %0d at %g V", bb, vt_v[kk]);
        if (n_pt < 2) $fatal(1, "lavssc_model: %s holds no pump table", path);
    endtask

    // ---------------------------------------------------------------------------------------
    // the VCO, the varactors and the pump, from their tables

    // f(band, v): linear between the table's points, the end segments carried on beyond them
    function automatic real f_of(input int b, input real v);
        int k = 0;
        while (k < n_vt - 2 && v > vt_v[k + 1]) k++;
        return vt_f[b][k] + (vt_f[b][k + 1] - vt_f[b][k]) * (v - vt_v[k]) / (vt_v[k + 1] - vt_v[k]);
    endfunction

    function automatic real kvco_of(input int b, input real v);   // df/dv there, Hz/V
        int k = 0;
        while (k < n_vt - 2 && v > vt_v[k + 1]) k++;
        return (vt_f[b][k + 1] - vt_f[b][k]) / (vt_v[k + 1] - vt_v[k]);
    endfunction

    // the varactors' load on vctrl: linear through 0.4 V, vdd/2 and 1.3 V, held beyond
    function automatic real cvar_of(input real v);
        real vm = vdd / 2;
        if (v <= 0.4) return cvar_0v4;
        if (v <= vm) return cvar_0v4 + (cvar_mid - cvar_0v4) * (v - 0.4) / (vm - 0.4);
        if (v <= 1.3) return cvar_mid + (cvar_1v3 - cvar_mid) * (v - vm) / (1.3 - vm);
        return cvar_1v3;
    endfunction

    // the pump's relative current over vcp (up: dir = 1, dn: dir = 0), and its compliance
    function automatic real g_pump(input bit dir, input real v);
        int k = 0;
        real g, room;
        while (k < n_pt - 2 && v > pt_v[k + 1]) k++;
        if (v <= pt_v[0]) g = dir ? pt_up[0] : pt_dn[0];
        else if (v >= pt_v[n_pt - 1]) g = dir ? pt_up[n_pt - 1] : pt_dn[n_pt - 1];
        else if (dir) g = pt_up[k] + (pt_up[k + 1] - pt_up[k]) * (v - pt_v[k]) / (pt_v[k + 1] - pt_v[k]);
        else g = pt_dn[k] + (pt_dn[k + 1] - pt_dn[k]) * (v - pt_v[k]) / (pt_v[k + 1] - pt_v[k]);
        room = dir ? vdd - v : v;                         // headroom of the branch
        return g * ((room >= 0.2) ? 1.0 : (room <= 0.1) ? 0.0 : 10.0 * (room - 0.1));
    endfunction

    // ---------------------------------------------------------------------------------------
    // exp(F h) for the 5 x 5 system
    typedef real mat_t[5][5];

    function automatic mat_t mat_mul(input mat_t a, input mat_t b);
        mat_t c;
        for (int i = 0; i < 5; i++)
            for (int j = 0; j < 5; j++) begin
                c[i][j] = 0.0;
                for (int k = 0; k < 5; k++) c[i][j] += a[i][k] * b[k][j];
            end
        return c;
    endfunction

    function automatic mat_t expm(input mat_t f, input real h);
        mat_t m, e;
        real nrm = 0.0, row;
        int s = 0;
        for (int i = 0; i < 5; i++) begin
            row = 0.0;
            for (int j = 0; j < 5; j++) row += (f[i][j] * h < 0) ? -f[i][j] * h : f[i][j] * h;
            if (row > nrm) nrm = row;
        end
        while (nrm > 0.125) begin nrm = nrm / 2; s++; end
        for (int i = 0; i < 5; i++) for (int j = 0; j < 5; j++) m[i][j] = f[i][j] * h / (2.0 ** s);
        // Horner: e = I + m (I + m/2 (I + m/3 (... (I + m/10))))
        for (int i = 0; i < 5; i++) for (int j = 0; j < 5; j++) e[i][j] = (i == j) ? 1.0 : 0.0;
        for (int k = 10; k >= 1; k--) begin
            e = mat_mul(m, e);
            for (int i = 0; i < 5; i++) for (int j = 0; j < 5; j++)
                e[i][j] = e[i][j] / k + ((i == j) ? 1.0 : 0.0);
        end
        for (int k = 0; k < s; k++) e = mat_mul(e, e);
        return e;
    endfunction

    // ---------------------------------------------------------------------------------------
    // analog state
    real t;                  // now, s
    real x[3];               // v1 (nz), v2 (vcp), v3 (vctrl)
    real cyc;                // VCO cycles since the current MMD period began
    real cyc_total;          // VCO cycles since t = 0
    int  n_mod;              // the current period's modulus; 0 until p has been read
    bit  up_on, dn_on;       // pump branches conducting
    bit  en_r;               // en as the PFD has retimed it
    real t_up_edge, t_dn_edge;

    // the system matrix at this step's start, with the input held
    mat_t fm;
    real f0, kv, v30;

    task automatic build_system();
        real c2t = c2 + cw_vcp;
        real c3t = c3 + cw_vctrl + cvar_of(x[2]);
        real ip = 0.0, gcal = 0.0;
        int  code = icp;
        if (!pd && !cal && !loop_open)
            ip = (up_on ? i_up[code] * g_pump(1, x[1]) : 0.0)
               - (dn_on ? i_dn[code] * g_pump(0, x[1]) : 0.0);
        if (!pd && cal) gcal = 1.0 / r_cal;
        for (int i = 0; i < 5; i++) for (int j = 0; j < 5; j++) fm[i][j] = 0.0;
        fm[0][0] = -1.0 / (r1 * c1);  fm[0][1] = 1.0 / (r1 * c1);
        fm[1][0] = 1.0 / (r1 * c2t);  fm[1][1] = -(1.0 / r1 + 1.0 / r3 + gcal) / c2t;
        fm[1][2] = 1.0 / (r3 * c2t);  fm[1][4] = (ip + gcal * vdd / 2) / c2t;
        fm[2][1] = 1.0 / (r3 * c3t);  fm[2][2] = -1.0 / (r3 * c3t);
        fm[3][2] = 1.0;
        v30 = x[2];
        f0 = f_of(band, v30) + vco_df_hz;
        kv = kvco_of(band, v30);
    endtask

    // the state h after the step's start: w = exp(F h) [x 0 1]; returns the VCO's cycles
    function automatic real propagate(input real h, output real xn[3]);
        mat_t e = expm(fm, h);
        real q;
        for (int i = 0; i < 3; i++) xn[i] = e[i][0] * x[0] + e[i][1] * x[1] + e[i][2] * x[2] + e[i][4];
        q = e[3][0] * x[0] + e[3][1] * x[1] + e[3][2] * x[2] + e[3][4];
        return (f0 - kv * v30) * h + kv * q;
    endfunction

    // ---------------------------------------------------------------------------------------
    // events
    typedef enum int {E_REF_R, E_REF_F, E_REFD_R, E_REFD_F, E_DIV_R, E_DIV_F, E_DIVD_R,
                      E_DIVD_F, E_PREAD, E_UP_ON, E_DN_ON, E_RESET, E_OFF, E_N} ev_t;
    real ev[E_N];
    real t_ref;              // period of ref

    task automatic pfd_clear();   // both flops reset, both branches off
        up = 0; dn = 0; up_on = 0; dn_on = 0;
        ev[E_UP_ON] = INF; ev[E_DN_ON] = INF; ev[E_RESET] = INF; ev[E_OFF] = INF;
    endtask

    // a PFD flop rises (is_up: the ref side) at time t
    task automatic pfd_edge(input bit is_up);
        if (!en_r) return;
        if (is_up ? up : dn) return;              // already up: the edge changes nothing
        if (is_up) begin up = 1; t_up_edge = t; ev[E_UP_ON] = t + t_dz; end
        else begin dn = 1; t_dn_edge = t; ev[E_DN_ON] = t + t_dz; end
        if (up && dn) begin
            // the second edge: a branch still waiting starts with this one (dead zone)
            if (is_up && ev[E_DN_ON] < INF) ev[E_DN_ON] = t + t_dz;
            if (!is_up && ev[E_UP_ON] < INF) ev[E_UP_ON] = t + t_dz;
            ev[E_RESET] = t + t_rst;
        end
    endtask

    // advance the analog state to t_to, or to the end of the MMD's period if that comes first
    task automatic advance(input real t_to);
        real xn[3], dc, tau, need, fn;
        real h = t_to - t;
        if (h <= 0) return;
        build_system();
        dc = propagate(h, xn);
        if (n_mod > 0 && cyc + dc >= n_mod) begin
            // the period's last VCO cycle ends inside the step: Newton on cycles(tau) = need
            need = n_mod - cyc;
            tau = h * need / dc;
            for (int it = 0; it < 4; it++) begin
                dc = propagate(tau, xn);
                fn = f0 + kv * (xn[2] - v30);
                tau = tau - (dc - need) / fn;
                if (tau < 0) tau = 0;
                if (tau > h) tau = h;
            end
            dc = propagate(tau, xn);
            t = t + tau;
            x = xn;
            cyc_total += dc;
            cyc = 0.0;                             // the next period begins at this VCO edge
            n_mod = 0;                             // its modulus is read after div rises
            ev[E_DIV_R] = t + t_mmd;
        end else begin
            t = t_to;
            x = xn;
            cyc += dc;
            cyc_total += dc;
        end
    endtask

    // the corrector's comparator (stand-in, see the header)
    always_comb
        cmp = (dcc_err_pct + (chop ? -1.0 : 1.0) * (dcc_off_int_pct + (real'(trim) - 32.0) * dcc_lsb_pct)
               + dcc_off_cmp_pct) > 0.0;

    initial begin
        string path;
        real tn;
        int  k;
        ev_t e;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "lavssc_model: no +params=FILE");
        load_params(path);
        if (!$value$plusargs("vpreset=%f", x[0])) x[0] = 0.0;   // every filter node at this
        x[1] = x[0]; x[2] = x[0];
        t_ref = 1.0 / f_ref;
        t = 0.0; cyc = 0.0; cyc_total = 0.0; n_mod = 16;
        en_r = 0; up_on = 0; dn_on = 0;
        ref_clk = 0; div_clk = 0; refd = 0; divd = 0; up = 0; dn = 0;
        for (int i = 0; i < E_N; i++) ev[i] = INF;
        ev[E_REF_R] = t_ref / 4;
        forever begin
            // the next event, or the longest step
            tn = t + H_MAX;
            for (int i = 0; i < E_N; i++) if (ev[i] < tn) tn = ev[i];
            advance(tn);
            if (t * 1e9 > $realtime) #(t * 1e9 - $realtime);
            // published now, at the event's time: a process woken by the events below reads
            // the state of this instant (the next advance runs before the next delay)
            t_s = t; nz_v = x[0]; vcp_v = x[1]; vctrl_v = x[2];
            f_vco_hz = f_of(band, x[2]) + vco_df_hz; vco_cycles = cyc_total;
            if (!en) begin en_r = 0; pfd_clear(); end
            // every event due now, in the order of the list
            for (int i = 0; i < E_N; i++) begin
                if (ev[i] > t + 1e-18) continue;
                e = ev_t'(i);
                ev[i] = INF;
                case (e)
                    E_REF_R: begin
                        ref_clk = 1;
                        if (!en_r && en) en_r = 1;          // this edge releases the PFD only
                        else pfd_edge(1);
                        ev[E_REF_F] = t + t_ref / 2;
                        ev[E_REFD_R] = t + t_refd;
                        ev[E_REF_R] = t + t_ref;
                    end
                    E_REF_F: begin ref_clk = 0; ev[E_REFD_F] = t + t_refd; end
                    E_REFD_R: refd = 1;
                    E_REFD_F: refd = 0;
                    E_DIV_R: begin
                        div_clk = 1;
                        pfd_edge(0);
                        ev[E_DIV_F] = t + 8.0 / (f_of(band, x[2]) + vco_df_hz);
                        ev[E_DIVD_R] = t + t_divd;
                        ev[E_PREAD] = t + T_PREAD;
                    end
                    E_DIV_F: begin div_clk = 0; ev[E_DIVD_F] = t + t_divd; end
                    E_DIVD_R: divd = 1;
                    E_DIVD_F: divd = 0;
                    E_PREAD: begin
                        n_mod = 16 + int'(p);
                        if (cyc >= n_mod) $fatal(1, "lavssc_model: the period ended before p was read");
                    end
                    E_UP_ON: up_on = 1;
                    E_DN_ON: dn_on = 1;
                    E_RESET: begin up = 0; dn = 0; ev[E_OFF] = t + t_dz; end
                    E_OFF: begin up_on = 0; dn_on = 0; end
                    default: ;
                endcase
            end
        end
    end
endmodule
