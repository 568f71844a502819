"""loop: the closed loop from preset codes with a phase error, until it has settled.

The deck holds a copy of circuits/pll.spice with every block on transistors. While designing,
LAVSSC_LOOP_BEHAV names blocks to run as their behavioural twins (behav/) and
LAVSSC_LOOP_OUTPUT=0 leaves the output path out; a run with either prints its loop figures
under names with the prefix dev_, which no row of the specification reads. The MASH (rtl/mash11.sv, build/rtl/mash11.vvp) runs in d_cosim under Icarus on div.

Start: band and vctrl from the corner's VCO bench for 2.400 GHz (parts.vco.preset), the filter's
nodes at that vctrl (.ic), the MASH at 1 - 2^-24 (N = 24 after its first two cycles). A first
short run with the PFD held off (en = 0) measures the VCO in the loop, with its real loads; where
that is more than PRESET_TOL_HZ off 2.400 GHz, vctrl is moved by the table's slope and the first
run repeats (PRESET_TRIES runs at most). The last first run finds div's edges; the settling run then puts ref's
edge PHASE_STEP after a div edge, so the first comparison starts with div 0.5 ns early, and
releases en one and a half reference cycles before (the PFD retimes en on a ref edge, DR-3).

Figures (phase error = div's rising edge minus ref's nearest rising edge, at vdd/2):
  locked          1 if, over the last 20 reference cycles, every ref edge has exactly one div
                  edge within half a period and |phase error| <= LOCK_BOUND_PS (50 ps, a tenth
                  of the starting error)
  phase_err_ps    largest |phase error| over the last 20 reference cycles
  count_ok        1 if each of the last ten divider periods spans 16 + p VCO rising crossings,
                  p as the MASH set it for that period (read on the p pins mid-period)
  sign_ok         1 if, in each of the last ten reference cycles, the pump's net charge through
                  the probe Vicp (one reference period centred on ref's edge) has the sign that
                  reduces the phase error (div late: charge into the filter). A cycle whose
                  |phase error| is within SIGN_FLOOR_PS (2 ps) is within the pump's noise floor:
                  it passes if its charge is no larger than the pump's current times twice
                  the floor. sign_judged, sign_right, sign_gain_ua (charge against error, least
                  squares, printed when the ten errors spread over twice the floor) and each
                  cycle's error and charge are printed beside it.
  power_mw        vdd times the supply current averaged over the last ten reference cycles,
                  whole loop with output buffer, corrector and loads; printed only when every
                  block is on transistors and the output path is in (the twins draw no supply
                  current): otherwise power_partial_mw, the transistor blocks' share
  loop_sim_minutes  wall time of the settling run (loop_pre_minutes: the short first run)
  preset_err_mhz  the VCO's frequency at the preset in the first run, less 2.400 GHz: a
                  stale or mismatched VCO table shows here (the loop must then pull in)
The lock transient (phase error and vctrl against time) goes to DIR/loop/lock_<corner>.png.
"""
import os
import subprocess
import time

import numpy as np

from spice import BenchError, run_deck, show

# Blocks run as behavioural twins: any of "vco", "mmd", "pfd_cp"; empty = all transistors.
# LAVSSC_LOOP_BEHAV (comma list, or "none") overrides it while designing.
BEHAV = set()
# The output path (cml2cmos on ib_buf, dcc, their loads) in the deck. It costs most of a twin
# run's time (17-24 min against 1.5-2.5 min at tt); without it power_mw is not printed.
# LAVSSC_LOOP_OUTPUT=0 leaves it out while designing.
OUTPUT_PATH = True
OUTPUT_NAMES = ("Xbuf", "Xdcc", "Cwbo", "Cwbob", "Clout", "Cloutb", "Cwcmp")

F_TARGET = 2.400e9       # preset frequency, Hz
F_REF = 100e6            # reference, Hz
FRAC = (1 << 24) - 1     # MASH fraction, 1 - 2^-24
ICP_CODE = 1             # icp1:icp0 = 01, 190 uA
ICP_NOM = 190e-6         # that code's nominal current, A (for the sign floor)
PHASE_STEP = 0.5e-9      # div early by this at the first comparison, s
T_SETTLE = 2.0e-6        # run after the first comparison, s: the twin loop's error falls under
                         # 20 ps by about 1.7 us (slow tail of the R1 C1 zero, about 1.1 us);
                         # LAVSSC_LOOP_SETTLE_US: shorter trial runs while designing (dev_ figures)
PRESET_TOL_HZ = 1.0e6    # the VCO in the loop within this of 2.400 GHz at the preset
PRESET_TRIES = 3         # first runs at most (a count, not a time)
STEPS_PER_VCO = 50       # largest time step: a VCO period over this
T_PRE = 90e-9            # first run (PFD off), s: at ss_125C_1v71 the tank and divider give
                         # their first div edge only at about 22 ns (60 ns with a pick at 30 ns
                         # left two edges to judge: docs/failures/loop-ss-start-window.md)
T_PICK = 50e-9           # the first comparison uses the first div edge after this
P_DELAY = 100e-12        # MASH clock-to-output (d_cosim delay), s
MASH_RELEASE = 1e-9      # MASH reset released at this time, s
LOCK_BOUND_PS = 50.0
SIGN_FLOOR_PS = 2.0
LAST_LOCK = 20           # reference cycles judged for locked / phase_err_ps
LAST_CHECK = 10          # reference cycles (divider periods) for count_ok / sign_ok / power
TIMEOUT_S = 4 * 3600     # a safety net only; the run's length is set by T_SETTLE

VECS = ["ref", "div", "vctrl", "vcp", "tank", "icp", "idd", "p0", "p1", "p2", "p3"]


def behav_set():
    env = os.environ.get("LAVSSC_LOOP_BEHAV")
    if env is None:
        return set(BEHAV)
    if env.strip().lower() in ("", "none"):
        return set()
    s = {x.strip() for x in env.split(",") if x.strip()}
    bad = s - {"vco", "mmd", "pfd_cp"}
    if bad:
        raise BenchError(f"LAVSSC_LOOP_BEHAV names unknown blocks: {', '.join(sorted(bad))}")
    return s


# ---------------------------------------------------------------------------------------------
# the VCO's table: preset and the twin's fit

def vco_facts(prev):
    v = prev.get("vco")
    if not v or "table" not in v:
        raise BenchError("the VCO part has not run: its table gives the preset (bench.py runs vco first)")
    table = {int(k): sorted((float(a), float(b)) for a, b in pts) for k, pts in v["table"].items()}
    if not table:
        raise BenchError("the VCO part's table is empty")
    try:
        from parts.vco import preset
    except ImportError as e:
        raise BenchError(f"benches/parts/vco.py has no preset(table, f_hz): {e}")
    band, vctrl = preset(v["table"], F_TARGET)
    band = int(band)
    vctrl = float(vctrl)
    if band not in table:
        raise BenchError(f"preset gave band {band}, which the VCO table does not hold")
    pts = np.array(table[band])
    if len(pts) < 2 or not np.all(np.diff(pts[:, 1]) > 0):
        raise BenchError(f"band {band}: f does not rise with vctrl in the VCO table; the loop's "
                         "sign (up raises vcp) needs it to")
    return v, table, band, vctrl


def twin_params(v, table, vmid=0.85):
    """vco_behav parameters: a cubic in (vctrl - vmid) per band, in GHz; cm, amp, cvar."""
    for k in ("vco_cm_v", "vco_amp_v", "vco_cvar_ff"):
        if k not in v:
            raise BenchError(f"the VCO part did not give {k}, which the VCO twin needs")
    params = {"vmid": vmid, "cm": v["vco_cm_v"], "amp": v["vco_amp_v"],
              "cvar": f"{v['vco_cvar_ff']:.4g}f"}
    lo, hi, worst = [], [], 0.0
    for band in range(8):
        if band not in table:
            raise BenchError(f"the VCO table has no band {band}")
        pts = np.array(table[band])
        x, f = pts[:, 0] - vmid, pts[:, 1] / 1e9
        deg = min(3, len(pts) - 1)
        c = np.polyfit(x, f, deg)[::-1]
        c = np.concatenate([c, np.zeros(4 - len(c))])
        worst = max(worst, float(np.max(np.abs(np.polyval(c[::-1], x) - f))))
        for i in range(4):
            params[f"f{band}_{i}"] = f"{c[i]:.9g}"
        lo.append(pts[:, 0].min())
        hi.append(pts[:, 0].max())
    params["vlo"], params["vhi"] = max(lo), min(hi)
    return params, worst * 1e3


# ---------------------------------------------------------------------------------------------
# the deck

def output_path():
    return os.environ.get("LAVSSC_LOOP_OUTPUT", "1" if OUTPUT_PATH else "0").strip() != "0"


def pll_text(ctx, behav, vparams):
    """circuits/pll.spice, copied into the deck, with the chosen blocks swapped for their twins.

    With the transistor VCO, a 100 uA, 100 ps current kick into the tank at t = 0 starts the
    oscillation (as the VCO bench does): the operating point is symmetric.
    """
    src = open(os.path.join(ctx.root, "circuits", "pll.spice")).read().splitlines()
    out, seen = [], set()
    keep_out = output_path()
    for line in src:
        tok = line.split()
        name = tok[0] if tok else ""
        if not keep_out and name in OUTPUT_NAMES:
            seen.add(name)
            if name == "Xdcc":      # the ports it drove, held so that they do not float
                out += ["* output path left out (LAVSSC_LOOP_OUTPUT=0): its outputs held at 0,",
                        "* its bias lines loaded by 30 k from vdd (the diode PMOS they would see)",
                        "Rnoout1 clk_out vss 1k", "Rnoout2 clk_outb vss 1k", "Rnoout3 cmp vss 1k",
                        "Rnoib1 vdd ib_buf 30k", "Rnoib2 vdd ib_dcc 30k"]
            continue
        if "vco" in behav and name == "Xcoil":
            seen.add(name)
            continue
        if "vco" not in behav and name == "Xcoil":
            out += [line, "* start-up kick of the bench (not part of the loop)",
                    "Ikick vss tp PULSE(0 100u 0 10p 10p 100p 1)"]
            continue
        if "vco" in behav and name == "Xvco":
            seen.add(name)
            ps = " ".join(f"{k}={val}" for k, val in vparams.items())
            line = " ".join(tok[:-1]) + " vco_behav\n+ " + ps
        if "mmd" in behav and name == "Xmmd":
            seen.add(name)
            line = " ".join(tok[:-1]) + " mmd_behav"
        if "pfd_cp" in behav and (name in ("Xpfd", "Xcp") or name.startswith("Cwpc_")):
            seen.add(name)
            if name == "Xcp":
                line = "Xpfdcp vdd vss en ref div cal ib_cp icp0 icp1 vcp_cp refd divd pfd_cp_behav"
            else:
                continue
        out.append(line)
    need = ({"Xvco", "Xcoil"} if "vco" in behav else set()) | ({"Xmmd"} if "mmd" in behav else set()) \
        | ({"Xpfd", "Xcp"} if "pfd_cp" in behav else set())
    if need - seen:
        raise BenchError(f"circuits/pll.spice has no {', '.join(sorted(need - seen))} to swap for a twin")
    return "\n".join(out)


def includes(behav):
    inc = []
    if "vco" not in behav:
        inc.append("circuits/coil.spice")
    if "mmd" not in behav:
        inc.append("circuits/mmd.spice")
    inc += [f"behav/{b}.spice" for b in ("vco", "mmd", "pfd_cp") if b in behav]
    return inc


def mash_vvp(ctx):
    vvp = os.path.join(ctx.root, "build", "rtl", "mash11.vvp")
    src = os.path.join(ctx.root, "rtl", "mash11.sv")
    if not os.path.exists(vvp) or os.path.getmtime(vvp) < os.path.getmtime(src):
        r = subprocess.run(["make", "-s", "-f", os.path.join(ctx.root, "mk", "rtl.mk")],
                           cwd=ctx.root, capture_output=True, text=True)
        if r.returncode != 0 or not os.path.exists(vvp):
            raise BenchError(f"could not build {vvp}: {r.stdout}{r.stderr}")
    return vvp


def ref_pwl(td, period, t_stop):
    """The reference as one PWL with every edge written out, from td to past t_stop."""
    pts = ["0 0"] if td > 1e-15 else []    # a point at 0 unless the first edge starts there
    k = 0
    while True:
        t0 = td + k * period
        if t0 > t_stop + period:
            break
        for dt, v in ((0.0, "0"), (10e-12, "{vdd/2}"), (20e-12, "{vdd}"),
                      (period / 2, "{vdd}"), (period / 2 + 20e-12, "0")):
            pts.append(f"{t0 + dt:.9e} {v}")
        k += 1
    if len(pts) <= 1:                        # the first run: ref quiet
        return "Vref ref 0 0"
    return "Vref ref 0 PWL(" + "\n+ ".join(pts) + ")"


def body(ctx, behav, vparams, band, vctrl0, ref_td, t_en, t_stop, tstep, datafile):
    vdd = ctx.vdd
    L = ["* the loop, from preset codes (benches/parts/loop.py)",
         "* KLU: the sparse solver for a deck this size (ngspice's default solver took 1.7 times as",
         "* long on 20 ns of this deck at tt); .noise is never run here. Gear (order 2), not trap:",
         "* with trap the time step collapsed at 604 ns (tt) and 88 ns (ss) and the kit's varactor",
         "* model overflowed (docs/failures/loop-trap-varactor-overflow.md); the step stays 50 a cycle",
         ".option method=gear"]
    L += [f"* circuits/pll.spice; twins: {', '.join(sorted(behav)) or 'none'}",
          pll_text(ctx, behav, vparams)]
    T = 1 / F_REF
    L += ["Vdd vdd 0 {vdd}",
          # ref: 20 ps ramps with a corner at vdd/2, so that a time point falls on the crossing
          # (the twins' bridges then see it within a fraction of a picosecond); every edge is
          # written out: a repeated PWL (r=0) is the likelier trigger of the settling runs' step
          # collapses on ref edges (docs/failures/loop-trap-varactor-overflow.md)
          ref_pwl(ref_td, T, t_stop),
          f"Ven en 0 PWL(0 0 {t_en:.6e} 0 {t_en + 50e-12:.6e} {{vdd}})",
          "Vcal cal 0 0", "Vpd pd 0 0"]
    for i in range(3):
        L.append(f"Vb{i} b{i} 0 {'{vdd}' if (band >> i) & 1 else '0'}")
    L += [f"Vicp0 icp0 0 {'{vdd}' if ICP_CODE & 1 else '0'}",
          f"Vicp1 icp1 0 {'{vdd}' if ICP_CODE & 2 else '0'}"]
    # duty corrector trim at mid-code 100000, chop 0
    for i in range(6):
        L.append(f"Vt{i} t{i} 0 {'{vdd}' if i == 5 else '0'}")
    L += ["Vchop chop 0 0",
          "Xpll vdd 0 ref en cal pd b0 b1 b2 icp0 icp1 p0 p1 p2 p3 t0 t1 t2 t3 t4 t5 chop",
          "+ div refd divd vcp vctrl clk_out clk_outb cmp pll",
          f".ic v(vcp)={vctrl0:.6f} v(vctrl)={vctrl0:.6f}",
          "* MASH 1-1, rtl/mash11.sv under Icarus: clocked by div, p registered on its rising edge",
          f"Vrst rst 0 PWL(0 {{vdd}} 0.2n {{vdd}} 0.25n 0 {MASH_RELEASE:.4e} 0 "
          f"{MASH_RELEASE + 50e-12:.4e} {{vdd}})",
          "amdin [div rst] [d_div d_rst] lp_adc",
          ".model lp_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
          ".model lp_one d_pullup", ".model lp_zero d_pulldown"]
    for i in range(24):
        L.append(f"af{i} d_f{i} {'lp_one' if (FRAC >> i) & 1 else 'lp_zero'}")
    fr = " ".join(f"d_f{i}" for i in range(23, -1, -1))
    L += [f"amash [d_div d_rst {fr}] [d_p3 d_p2 d_p1 d_p0] lp_mash",
          f'.model lp_mash d_cosim simulation="ivlng" delay={P_DELAY:.4e} '
          f'sim_args=["{mash_vvp(ctx)}"]',
          "amout [d_p3 d_p2 d_p1 d_p0] [p3 p2 p1 p0] lp_dac",
          ".model lp_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p",
          ".control",
          "set num_threads=1",
          "set wr_singlescale", "set wr_vecnames",
          "save v(ref) v(div) v(vctrl) v(vcp) v(xpll.tp) v(xpll.tn) i(v.xpll.vicp) i(vdd) "
          "v(p0) v(p1) v(p2) v(p3)",
          f"tran {tstep:.6e} {t_stop:.6e} 0 {tstep:.6e}",
          "let tank = v(xpll.tp) - v(xpll.tn)",
          "let icp = i(v.xpll.vicp)",
          "let idd = i(vdd)",
          f"wrdata {datafile} v(ref) v(div) v(vctrl) v(vcp) tank icp idd v(p0) v(p1) v(p2) v(p3)",
          "let npts = length(time)",
          "print npts",
          ".endc"]
    return "\n".join(L)


# ---------------------------------------------------------------------------------------------
# measurements

def crossings(t, v, th):
    """Rising crossings of th, interpolated."""
    i = np.where((v[:-1] < th) & (v[1:] >= th))[0]
    return t[i] + (th - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def load(path):
    if not os.path.exists(path):
        raise BenchError(f"the deck wrote no {path}")
    with open(path) as f:
        head = f.readline().split()
    d = np.loadtxt(path, skiprows=1)
    if d.ndim != 2 or len(d) < 100:
        raise BenchError(f"{path} holds too few points")
    cols = {n: i for i, n in enumerate(head)}
    if len(head) != d.shape[1]:
        raise BenchError(f"{path}: {len(head)} names for {d.shape[1]} columns")
    out = {"time": d[:, 0]}
    for name, key in zip(VECS, head[1:]):
        out[name] = d[:, cols[key]]
    return out


def run(ctx, name, text, inc, timeout=TIMEOUT_S):
    t0 = time.time()
    figs = run_deck(ctx, name, text, ["npts"], extra_includes=inc, timeout=timeout)
    return figs, (time.time() - t0) / 60


def first_run(ctx, behav, vparams, band, vctrl0, tstep, inc, f0):
    """PFD off, ref quiet: div's edges and the VCO's frequency at the preset, in the loop."""
    n_nom = 24
    pre = os.path.join(ctx.dir, "loop_pre", "loop_pre.txt")
    text = body(ctx, behav, vparams, band, vctrl0, 1e-3, 1e-3, T_PRE, tstep, pre)
    _, minutes = run(ctx, "loop_pre", text, inc)
    d = load(pre)
    dv = crossings(d["time"], d["div"], ctx.vdd / 2)
    late = dv[dv > T_PICK]
    if len(late) < 1 or np.sum(dv <= late[0]) < 3:
        raise BenchError(f"loop_pre: div has {len(dv)} rising edges in {T_PRE * 1e9:.0f} ns, "
                         f"too few to start from")
    t_pick = float(late[0])
    per = np.diff(dv[dv <= t_pick])[-2:]
    want = n_nom / f0
    if np.any(np.abs(per / want - 1) > 0.05):    # N 22..25 while the MASH starts: within 5 %
        tv0 = crossings(d["time"], d["tank"], 0.0)
        ed = dv[dv <= t_pick][-3:]
        cnt = [int(np.sum((tv0 > a) & (tv0 <= b))) for a, b in zip(ed[:-1], ed[1:])]
        raise BenchError(f"loop_pre: div's periods before {t_pick * 1e9:.2f} ns are "
                         f"{', '.join(f'{p * 1e9:.3f}' for p in per)} ns "
                         f"({', '.join(map(str, cnt))} VCO cycles), not {want * 1e9:.3f} ns "
                         f"(N = {n_nom}): the VCO is off its table or the MMD miscounts")
    tvp = crossings(d["time"], d["tank"], 0.0)
    tvp = tvp[tvp > T_PRE - 20e-9]
    if len(tvp) < 10:
        raise BenchError("loop_pre: the VCO has no steady oscillation in the last 20 ns")
    f_pre = (len(tvp) - 1) / (tvp[-1] - tvp[0])     # the VCO at the preset, PFD off
    return t_pick, f_pre, minutes


def measure(ctx, prev):
    behav = behav_set()
    v, table, band, vctrl0 = vco_facts(prev)
    vparams, fit_mhz = twin_params(v, table) if "vco" in behav else ({}, 0.0)
    # the table's frequency at the preset, for the step size and the first run's checks
    pts = np.array(table[band])
    f0 = float(np.interp(vctrl0, pts[:, 0], pts[:, 1]))
    tstep = 1 / (STEPS_PER_VCO * max(f0, F_TARGET))
    inc = includes(behav)
    T = 1 / F_REF

    # 1. first runs: PFD off, ref quiet: the VCO in the loop at the preset, and div's edges
    pre_min = 0.0
    for attempt in range(1, PRESET_TRIES + 1):
        t_pick, f_pre, minutes = first_run(ctx, behav, vparams, band, vctrl0, tstep, inc, f0)
        pre_min += minutes
        if abs(f_pre - F_TARGET) <= PRESET_TOL_HZ or attempt == PRESET_TRIES:
            break
        slope = float(np.interp(vctrl0, pts[1:, 0], np.diff(pts[:, 1]) / np.diff(pts[:, 0])))
        moved = vctrl0 + (F_TARGET - f_pre) / slope
        if not pts[0, 0] <= moved <= pts[-1, 0]:
            raise BenchError(f"loop_pre: the VCO runs at {f_pre / 1e9:.4f} GHz at the preset; band "
                             f"{band} would need vctrl {moved:.3f} V, outside its table")
        print(f"loop: first run {attempt}: VCO at {f_pre / 1e9:.4f} GHz with vctrl {vctrl0:.4f} V; "
              f"preset moved to {moved:.4f} V", flush=True)
        vctrl0 = moved
    t_first = t_pick + PHASE_STEP            # the first compared ref edge: div early by 0.5 ns
    ref_td = (t_first - 10e-12) % T          # the ramp's corner at vdd/2 on t_first
    t_en = t_first - 1.5 * T                 # mid-cycle before the ref edge that releases the PFD
    if t_en < 1e-9:
        raise BenchError("loop_pre: the first div edge comes too early to release en before it")
    settle = float(os.environ.get("LAVSSC_LOOP_SETTLE_US", T_SETTLE * 1e6)) * 1e-6
    t_stop = t_first + settle

    # 2. the settling run
    data = os.path.join(ctx.dir, "loop", "loop.txt")
    text = body(ctx, behav, vparams, band, vctrl0, ref_td, t_en, t_stop, tstep, data)
    _, sim_min = run(ctx, "loop", text, inc)
    d = load(data)
    t = d["time"]
    r = crossings(t, d["ref"], ctx.vdd / 2)
    dv = crossings(t, d["div"], ctx.vdd / 2)
    r = r[(r > t_first - T / 2) & (r < t_stop - 2e-9)]
    if len(r) < LAST_LOCK + LAST_CHECK:
        raise BenchError(f"loop: only {len(r)} ref edges after the first comparison")
    if len(dv) < 2:
        raise BenchError("loop: div has no rising edges")

    # phase error at every ref edge: nearest div edge
    j = np.clip(np.searchsorted(dv, r), 1, len(dv) - 1)
    near = np.where(np.abs(dv[j - 1] - r) < np.abs(dv[j] - r), dv[j - 1], dv[j])
    pe = near - r
    win = slice(len(r) - LAST_LOCK, len(r))
    rw = r[win]
    n_div = int(np.sum((dv > rw[0] - T / 2) & (dv <= rw[-1] + T / 2)))
    slip_free = n_div == LAST_LOCK and bool(np.all(np.abs(pe[win]) < T / 2))
    phase_err_ps = float(np.max(np.abs(pe[win]))) * 1e12
    locked = int(slip_free and phase_err_ps <= LOCK_BOUND_PS)

    # count: the last ten divider periods against the MASH's p, in VCO rising crossings
    tv = crossings(t, d["tank"], 0.0)
    dl = dv[dv < t_stop - 1e-9][-(LAST_CHECK + 1):]
    if len(dl) < LAST_CHECK + 1 or len(tv) < 100:
        raise BenchError("loop: too few div edges or VCO crossings for the count")
    k = np.searchsorted(tv, dl) - 1
    if np.any(k < 0):
        raise BenchError("loop: a div edge has no VCO crossing before it")
    delay = float(np.median(dl - tv[k]))     # div's delay after the VCO edge that makes it
    idx = np.array([int(np.argmin(np.abs(tv - (x - delay)))) for x in dl])
    counts = np.diff(idx)
    pbits = np.stack([d[f"p{i}"] for i in range(4)]) > ctx.vdd / 2
    mid = np.searchsorted(t, 0.5 * (dl[:-1] + dl[1:]))
    moduli = 16 + pbits[0, mid] + 2 * pbits[1, mid] + 4 * pbits[2, mid] + 8 * pbits[3, mid]
    count_bad = int(np.sum(counts != moduli))
    count_ok = int(count_bad == 0)

    # sign: the pump's net charge in each of the last ten reference cycles
    icp, q, e = d["icp"], [], []
    for x, err in zip(r[-LAST_CHECK:], pe[-LAST_CHECK:]):
        m = (t >= x - T / 2) & (t <= x + T / 2)
        if np.sum(m) < 10:
            raise BenchError("loop: too few points in a reference cycle for the pump's charge")
        q.append(float(np.trapezoid(icp[m], t[m])))
        e.append(float(err))
    q, e = np.array(q), np.array(e)
    floor = SIGN_FLOOR_PS * 1e-12
    inside = np.abs(e) <= floor
    right = np.where(inside, np.abs(q) <= ICP_NOM * 2 * floor, np.sign(q) == np.sign(e))
    sign_ok = int(np.all(right))
    # the pump's gain, charge against error: only where the errors spread over twice the floor
    gain = float(np.polyfit(e, q, 1)[0]) if np.ptp(e) >= 2 * floor else float("nan")

    # power over the last ten reference cycles
    m = (t >= r[-LAST_CHECK] - T / 2) & (t <= r[-1] + T / 2)
    power_mw = -ctx.vdd * float(np.trapezoid(d["idd"][m], t[m]) / (t[m][-1] - t[m][0])) * 1e3

    # report
    print(f"loop: twins {', '.join(sorted(behav)) or 'none (all transistors)'}; band {band}, "
          f"vctrl {vctrl0:.4f} V preset for {F_TARGET / 1e9:.3f} GHz (table {f0 / 1e9:.4f} GHz); "
          f"first compared ref edge {t_first * 1e9:.3f} ns, div {PHASE_STEP * 1e12:.0f} ps early; "
          f"step {tstep * 1e12:.2f} ps", flush=True)
    for i in range(LAST_CHECK):
        print(f"loop: cycle {i - LAST_CHECK}: phase error {e[i] * 1e12:+.3f} ps, pump charge "
              f"{q[i] * 1e15:+.4f} fC, period {counts[i]} VCO cycles for N {moduli[i]}", flush=True)
    # a design-time run (twins, no output path, a shorter run) prints under dev_ names only
    dev = bool(behav) or not output_path() or settle != T_SETTLE

    def out(name, value):
        show(("dev_" if dev else "") + name, value)

    out("locked", locked)
    out("phase_err_ps", phase_err_ps)
    out("lock_bound_ps", LOCK_BOUND_PS)
    out("count_ok", count_ok)
    out("count_bad", count_bad)
    out("sign_ok", sign_ok)
    out("sign_floor_ps", SIGN_FLOOR_PS)
    out("sign_judged", int(np.sum(~inside)))
    out("sign_right", int(np.sum(right & ~inside)))
    if np.isfinite(gain):
        out("sign_gain_ua", gain * 1e6)
    if behav or not output_path():
        out("power_partial_mw", power_mw)
    else:
        out("power_mw", power_mw)
    out("vctrl_end_v", float(np.mean(d["vctrl"][m])))
    out("div_delay_ps", delay * 1e12)
    out("preset_err_mhz", (f_pre - F_TARGET) / 1e6)
    if "vco" in behav:
        out("vco_twin_fit_mhz", fit_mhz)
    out("loop_behav_blocks", len(behav))
    out("loop_output_path", int(output_path()))
    out("loop_settle_us", settle * 1e6)
    out("loop_pre_minutes", pre_min)
    out("loop_sim_minutes", sim_min)

    png = plot(ctx, t, d["vctrl"], r, pe, t_first, behav)
    res = {"locked": locked, "phase_err_ps": phase_err_ps, "count_ok": count_ok,
           "sign_ok": sign_ok, "loop_sim_minutes": sim_min, "band": band, "vctrl0": vctrl0,
           "behav": sorted(behav), "png": png}
    res["power_mw" if not behav and output_path() else "power_partial_mw"] = power_mw
    return res


def plot(ctx, t, vctrl, r, pe, t_first, behav):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    png = ctx.path("loop", f"lock_{ctx.corner}.png")
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    a1.plot((r - t_first) * 1e6, pe * 1e12, ".-", ms=2, lw=0.7)
    a1.axhline(0, color="k", lw=0.5)
    a1.set_ylabel("phase error (ps)")
    a1.set_title(f"lock at {ctx.corner}" + (f" (twins: {', '.join(sorted(behav))})" if behav else
                                            " (transistors)"), fontsize=9)
    step = max(1, len(t) // 4000)
    a2.plot((t[::step] - t_first) * 1e6, vctrl[::step], lw=0.7)
    a2.set_ylabel("vctrl (V)")
    a2.set_xlabel("time from the first comparison (us)")
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)
    return png
