"""Divider bench part: the MMD (circuits/mmd.spice over cml23, cml2cmos, 3 x tspc23) fed as the
VCO's tank feeds it (design review R-7).

The tank, in Norton form: an ideal differential coil of the VCO's 2 nH (circuits/coil.spice) with
its centre tap held at the tank's common mode, the capacitance that resonates with it at the test
frequency (less the loads' own, below), the tank's parallel resistance Rp across the pair (in two
halves to the centre tap, which damp the common mode), and a differential sine current 2 A / Rp, A being the smallest single-ended peak that the VCO part
measures over all bands: at resonance the tank nodes swing A a side around the common mode, and
every current that the loads draw (cml23's clock kick, the buffer's input) works against Rp as it
does on the real tank. On the tank nodes hang what pll.spice hangs there: the MMD (cml23 first),
the output path's cml2cmos (Xbuf, its outputs loaded by the wire and the corrector's input) and
the 50 fF of wire a side; the bias block's 20 uA lines are ideal sinks.
Inputs, from prev["vco"]: vco_swing_min_v (A), vco_swing_cm_v, vco_rp_ohm (differential),
vco_fmin_ghz, vco_fmax_ghz. A missing one stops the part (BenchError): no default stands in.

Checks, each period of div (rising edge to rising edge) against N x 1/fin within 1/4 input period,
at two input frequencies, fin = 1.05 x vco_fmax (DR-9) and fin = vco_fmin:
  static   every modulus 16..31, p held, three or more periods each after start-up and after
           each change of p (four decks of four moduli, p stepped between moduli)   both
  mash     a MASH 1-1 sequence of ratios 22..25 (24-bit accumulators, fraction 0.939 = 23.939,
           a stretch of 18 periods in which all four ratios occur), p changed 0.4 ns after each
           expected rising edge of div, as the MASH registers p on div's rising edge   both
  window   moduli alternating 16/31/17/30 with p changed 4.0 ns after each expected rising edge:
           the late end of the p window that circuits/mmd.spice documents             1.05 x fmax
  sweep    moduli 17 and 31 at 1.1, 1.2 and 1.3 x fin, for the highest frequency verified
                                                                                      1.05 x fmax
At fmin the p window is wider (16 input periods last 7 ns there) and the cells are slower to
fail, so the two p-timing extremes and the sweep run only at the top; what fmin can break is the
swallow at a slow edge and the dynamic nodes' hold, which the static moduli and the MASH cover.
A period that is missing (no edge where one is due) counts as wrong. Prints div_errors (all
wrong periods at both frequencies) with div_errors_fmin and div_errors_fmax beside it, the
swing that the tank nodes reached (least and largest single-ended peak over the decks, at each
frequency), div_fin_ghz (1.05 x fmax), div_fmin_ghz, div_power_mw (the MMD's, mean over the
static decks at 1.05 x fmax) with div_buf_power_mw (the output buffer's, from its own supply
source), div_fmax_ghz (highest input frequency at which every check
at the top ran clean), the count of each check, and div_mash_dev_ps, the largest shift of a
period from N x 1/fin in the MASH decks (the divider's pattern-dependent edge error that the PFD
sees).
At tt it also writes div/divmm_tank.txt in its run folder: the tank that the divider's mismatch
bench (parts/divmm.py) drives; that bench reads tests/cases/divmm_tank.txt, a committed copy.
"""
import os
import subprocess

import numpy as np

from spice import BenchError, show, submit

MMD = "circuits/mmd.spice"
STEPS = 50            # time steps per input cycle (frequency work)
TOL = 0.25            # allowed period error, in input periods
MARGIN = 1e-9         # a period counts under new p only if it starts this long after the change
T_MASH = 0.4e-9       # p edges of the MASH decks after div's rising edge (issue 7, item 3)
T_LATE = 4.0e-9       # p edges of the window decks: the late end of mmd.spice's p window
TEDGE = 50e-12        # rise/fall time of the p drivers
T_P0 = 100e-12        # every p bit is 0 (modulus 16) at time 0 and takes the deck's first value here
L_TANK = 2e-9         # the coil's differential inductance (circuits/coil.spice)
C_LOADS = 60e-15      # the loads' differential capacitance, taken out of the tank's C: about 120 fF
                      # a side (50 fF wire, cml23's coupling caps in series with its clock gates,
                      # the buffer's input pair); a 30 fF error detunes the tank by under 0.9 %,
                      # which lowers the swing by under 1 % at its Q near 7
SWING_TOL = (0.93, 1.03)   # reached / asked swing: never more than 3 % over the smallest tank swing
TANK_NEED = ("vco_swing_min_v", "vco_swing_cm_v", "vco_rp_ohm", "vco_fmin_ghz", "vco_fmax_ghz")
GROUPS = [[16, 31, 20, 27], [17, 30, 21, 26], [18, 29, 22, 25], [19, 28, 23, 24]]
REPS_TOP = 4.6        # static segments at the top: 4.6 x N input periods (about four periods checked)
REPS_FMIN = 3.0       # at fmin: the least that static_plan allows (MIN_PER = 3 periods checked in
                      # every segment, after start-up or a change of p), 8 % shorter decks


def mash11(frac, n, skip, load=None):
    """MASH 1-1 as rtl/mash11.sv (pipelined), 24-bit accumulators from reset: ratios 23 + y,
    y = c1(z^-1) + c2 - c2(z^-1) in -1..2, the second accumulator adding the first one's
    registered residue; the first ratio is the pipeline's fill, 24 (c1_d resets to 1), then the
    unpipelined MASH's sequence one cycle later. n ratios after skip. load: the fraction read at
    the first edge only (the loop bench's FRAC_LOAD), frac from the second on."""
    m = 1 << 24
    f = int(round(frac * m))
    f0 = f if load is None else int(round(load * m))
    a1 = a2 = c2p = 0
    c1p = 1
    out = []
    for k in range(skip + n):
        a2 += a1                    # acc1 as registered: the residue of the cycle before
        c2 = a2 >> 24
        a2 &= m - 1
        if k >= skip:
            out.append(23 + c1p + c2 - c2p)
        a1 += f0 if k == 0 else f
        c1p = a1 >> 24
        a1 &= m - 1
        c2p = c2
    return out


MASH_SEQ = mash11(0.939, 18, 677)   # contains 22, 23, 24 and 25 (the unpipelined MASH's 676..693)
WINDOW_SEQ = [16, 31, 17, 30, 16, 31, 17, 30]


def bits(n):
    m = n - 16
    if not 0 <= m <= 15:
        raise BenchError(f"modulus {n} outside 16..31")
    return [(m >> i) & 1 for i in range(4)]


def pwl_sources(changes, vdd):
    """changes: [(time, N)], the first at time 0. One PWL source per p bit.

    Every bit is 0 at time 0, so that the operating point is always the one of modulus 16, and
    takes the first modulus's value at T_P0, long before div's first edge (which is never
    counted). At ff_n40C_1v89 the operating point with p = 0011 (modulus 19) needed ngspice's
    fallbacks and 810,000 iterations, 276 s of a 309 s deck whose transient took 33 s
    (failure note "div: the ff static deck ... spent 90 % of its time on the operating point");
    with p = 0000 it takes about 3,000."""
    lines = []
    for i in range(4):
        v0 = bits(changes[0][1])[i] * vdd
        pts = ["0 0"]
        if v0:
            pts += [f"{T_P0:.6e} 0", f"{T_P0 + TEDGE:.6e} {v0:g}"]
        cur = v0
        for t, n in changes[1:]:
            v = bits(n)[i] * vdd
            if v != cur:
                pts.append(f"{t:.6e} {cur:g}")
                pts.append(f"{t + TEDGE:.6e} {v:g}")
                cur = v
        lines.append(f"Vp{i} p{i} vss PWL({' '.join(pts)})")
    return lines


def tank_lines(fin, tank):
    """The tank in Norton form, resonant at fin, and what pll.spice hangs on it besides the MMD."""
    cm, amp, rp = tank["cm"], tank["amp"], tank["rp"]
    w = 2 * np.pi * fin
    c = 1 / (w * w * L_TANK) - C_LOADS
    i0 = 2 * amp / rp
    return [
        "* the tank (Norton form): the coil's 2 nH as coil.spice draws it, two halves coupled",
        "* (k = 0.5), centre tap held at the tank's common mode",
        f"Vct ct vss {cm:.4f}",
        f"Ltp clkp ct {L_TANK / 3:.4e}",
        f"Ltn ct clkn {L_TANK / 3:.4e}",
        "Kt Ltp Ltn 0.5",
        f"* the capacitance resonating with it at fin, less the loads' {C_LOADS * 1e15:.0f} fF",
        f"Ctk clkp clkn {c:.4e}",
        "* the tank's parallel resistance at its smallest swing (VCO part), differential, in two",
        "* halves to the centre tap: the common mode then sees Rp / 4 (the pair holds it with its",
        "* own 1 / gm in the VCO); a lossless common mode rings at the coil's 0.17 nH and the",
        "* nodes' 120 fF (about 25 GHz) on every kick of cml23 and takes the nodes below ground",
        f"Rtp clkp ct {rp / 2:.3f}",
        f"Rtn ct clkn {rp / 2:.3f}",
        "* the pair's differential current: 2 A / Rp puts A a side on the tank at resonance",
        f"Itk clkn clkp sin(0 {i0:.5e} {fin:.6e} 0 0 0)",
        "* wire load: tank to the divider and the output buffer, each side (as pll.spice)",
        "Cwtp clkp vss 50f",
        "Cwtn clkn vss 50f",
        "* the output path's buffer on the same nodes (pll.spice Xbuf), its 20 uA line ideal; its",
        "* own supply source, so that div_power_mw stays the MMD's",
        "Vddb vddb 0 {vdd}",
        "Iib3 ib_buf vss 20u",
        "Xbuf vddb vss ib_buf clkp clkn bo bob cml2cmos",
        "* wire load: buffer to corrector, and bob's stub (as pll.spice)",
        "Cwbo bo vss 20f",
        "Cwbob bob vss 10f",
        "* the corrector's input: the gates of its first stage (dcc.spice Xp1m, Xn1m, Xp1s, Xn1s,",
        "* 12.45 um at 0.15 um), about 25 fF with overlap; only the buffer's edges see it",
        "Cdcc bo vss 25f",
    ]


def deck(fin, tank, vdd, changes, tstop, tpow=None):
    """Deck body: the MMD on the tank, p from PWL sources; writes div.txt, prints ivdd and the
    least single-ended peak of the two tank nodes after the tank has built up (20 input periods)."""
    t0 = tpow if tpow is not None else 0.2 * tstop
    ts = 20 / fin
    body = [
        f".param fin={fin:.6e}",
        "Vss vss 0 0",
        "Vdd vdd 0 {vdd}",
        "* the bias block's 20 uA sinks, ideal",
        "Iib1 ib_cml vss 20u",
        "Iib2 ib_div vss 20u",
        *tank_lines(fin, tank),
        *pwl_sources(changes, vdd),
        "X1 vdd vss ib_cml ib_div clkp clkn p0 p1 p2 p3 div mmd",
        ".option method=trap",
        f".tran {1 / fin / STEPS:.6e} {tstop:.6e} 0",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran ivdd avg i(vdd) from={t0:.6e} to={tstop:.6e}",
        f"meas tran ibuf avg i(vddb) from={t0:.6e} to={tstop:.6e}",
        f"meas tran pmax max v(clkp) from={ts:.6e} to={tstop:.6e}",
        f"meas tran pmin min v(clkp) from={ts:.6e} to={tstop:.6e}",
        f"meas tran nmax max v(clkn) from={ts:.6e} to={tstop:.6e}",
        f"meas tran nmin min v(clkn) from={ts:.6e} to={tstop:.6e}",
        "let swing_p = (pmax - pmin) / 2",
        "let swing_n = (nmax - nmin) / 2",
        'echo "swing_p = $&swing_p"',
        'echo "swing_n = $&swing_n"',
        "wrdata div.txt v(div)",
        ".endc",
    ]
    return "\n".join(body)


def rising_edges(ctx, name, vdd):
    path = os.path.join(ctx.dir, name, "div.txt")
    if not os.path.exists(path):
        raise BenchError(f"{name}: ngspice wrote no div.txt")
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[0] < 10:
        raise BenchError(f"{name}: div.txt holds no waveform")
    t, v = d[:, 0], d[:, 1]
    th = vdd / 2
    k = np.where((v[:-1] < th) & (v[1:] >= th))[0]
    return t[k] + (th - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


def check_segments(edges, segments, fin, skip_first=True):
    """segments: [(t_start, t_end, N)]; count wrong and missing periods that lie wholly in each."""
    T = 1 / fin
    wrong = checked = 0
    first = edges[0] if len(edges) else None
    for ts, te, n in segments:
        lo = ts + MARGIN
        e = [x for x in edges if lo <= x <= te and not (skip_first and x == first)]
        per = np.diff(e) if len(e) > 1 else np.array([])
        start = e[0] if e else lo
        due = int((te - start) / (n * T) + 1e-6)   # full periods that fit after the first edge
        bad = int(np.sum(np.abs(per / T - n) > TOL))
        wrong += bad + max(0, due - len(per))
        checked += max(due, len(per))
    return wrong, checked


MIN_PER = 3           # least periods checked in every static segment
FIRST_REPS = 4.6      # least length of a deck's first segment, in N input periods, before start-up


def static_plan(fin, moduli, reps=4.6):
    """Segments of reps x N periods each, p stepped at fixed times (not tied to div); a segment
    after a change of p is lengthened where needed, so that MIN_PER periods fit after its first
    counted edge even when that edge comes as late as it can (MARGIN plus a whole period of the
    larger of the two moduli, one more input period for the chain's delay): 20 after 31 takes
    94.7 periods instead of 92."""
    T = 1 / fin
    t = 0.0
    segs, changes = [], []
    prev = None
    for n in moduli:
        d = reps * n * T
        if not segs:
            # start-up: the first period is never counted, and the first edge of div comes up to
            # 1.7 N input periods in (the tank builds up and the chain fills: 27.5 periods for
            # N = 16 at fmin, ss); 4.6 N more leave MIN_PER periods after it
            d = max(reps, FIRST_REPS) * n * T + 1.5 * n * T
        else:
            d = max(d, (MIN_PER * n + max(n, prev) + 1) * T + MARGIN)
        segs.append((t, t + d, n))
        changes.append((t, n))
        t += d
        prev = n
    return segs, changes, t


def tied_plan(edges_ref, m_ref, seq, n0, fin, delay):
    """p tied to the expected rising edges of div: the first m_ref edges come from a phase deck
    that held n0 from the start; from edge m_ref on, p changes delay after each expected edge to
    the modulus of the period that edge begins. Returns the p changes, the expected first edge
    and the stop time."""
    T = 1 / fin
    e0 = e = edges_ref[m_ref - 1]
    changes = [(0.0, n0)]
    for n in seq:
        changes.append((e + delay, n))
        e += n * T
    return changes, e0, e + 0.3 * n0 * T


def check_tied(edges, e0, seq, fin):
    """Periods from the edge nearest e0 on, the k-th against seq[k]; missing ones are wrong."""
    T = 1 / fin
    near = [x for x in edges if abs(x - e0) < 0.5 * T]
    if not near:
        return len(seq), len(seq), float("nan")
    a = [x for x in edges if x >= near[0]][:len(seq) + 1]
    per = np.diff(a) / T
    wrong = sum(1 for k, p in enumerate(per) if abs(p - seq[k]) > TOL) + (len(seq) - len(per))
    dev = max((abs(p - seq[k]) * T for k, p in enumerate(per)), default=float("nan"))
    return wrong, len(seq), dev


EXPECT = ["ivdd", "ibuf", "swing_p", "swing_n"]


def queue_first(ctx, fin, tank, tag, groups, reps, sweep):
    """Queue the decks of one input frequency that need nothing else: the phase deck (short,
    first: the p-tied decks need its edges), the static decks of groups (reps x N input periods
    a segment) and, if sweep, the sweep above fin.
    Returns (phase future and name, [(kind, name, plan, f, future)])."""
    vdd = ctx.vdd
    T = 1 / fin
    n0, m_ref = 24, 3
    name_ph = f"div{tag}_phase"
    ph = submit(ctx, (name_ph, deck(fin, tank, vdd, [(0.0, n0)], (m_ref + 0.6) * n0 * T + 2 * T),
                      EXPECT, [MMD]), prio=float("inf"))
    items = []
    for g in groups:
        segs, ch, tstop = static_plan(fin, g, reps)
        name = f"div{tag}_static_{'_'.join(map(str, g))}"
        items.append(("static", name, segs, fin,
                      submit(ctx, (name, deck(fin, tank, vdd, ch, tstop), EXPECT, [MMD]))))
    if sweep:
        for k in (1.1, 1.2, 1.3):
            f = k * fin
            segs, ch, tstop = static_plan(f, [17, 31])
            name = f"div{tag}_sweep_{k:.1f}"
            items.append((f"sweep{k:.1f}", name, segs, f,
                          submit(ctx, (name, deck(f, tank, vdd, ch, tstop), EXPECT, [MMD]))))
    return (ph, name_ph, n0, m_ref), items


def queue_tied(ctx, fin, tank, tag, phase, tied):
    """Once the phase deck has given div's edges: the p-tied decks, tied = [(kind, seq, delay)]."""
    ph, name_ph, n0, m_ref = phase
    ph.result()
    ref = rising_edges(ctx, name_ph, ctx.vdd)
    if len(ref) < m_ref:
        raise BenchError(f"{name_ph}: {len(ref)} rising edges of div, {m_ref} needed for the p timing")
    items = []
    for kind, seq, d in tied:
        ch, e0, tstop = tied_plan(ref, m_ref, seq, n0, fin, d)
        name = f"div{tag}_{kind}_{d * 1e9:.1f}ns"
        items.append((kind, name, (e0, seq), fin,
                      submit(ctx, (name, deck(fin, tank, ctx.vdd, ch, tstop), EXPECT, [MMD]))))
    return items


def judge(ctx, items, phase=None):
    """Every deck's periods against its plan; the sums by check, the swing, the power."""
    vdd = ctx.vdd
    out = {"static_err": 0, "static_n": 0, "sweep": {}, "swing": []}
    pw, pwb = [], []
    for kind, name, plan, f, fut in items:
        r = fut.result()
        e = rising_edges(ctx, name, vdd)
        if not kind.startswith("sweep"):
            # the tank at the test frequency itself; the sweep's tank is retuned to each f
            out["swing"].append(min(r["swing_p"], r["swing_n"]))
        if kind in ("mash", "window"):
            w, n, dev = check_tied(e, *plan, f)
            out[f"{kind}_err"] = out.get(f"{kind}_err", 0) + w
            out[f"{kind}_n"] = out.get(f"{kind}_n", 0) + n
            out[f"{kind}_dev"] = max(out.get(f"{kind}_dev", 0.0), dev)
            continue
        w, n = check_segments(e, plan, f)
        if kind == "static":
            per_seg = [check_segments(e, [sg], f)[1] for sg in plan]
            if min(per_seg) < MIN_PER:
                raise BenchError(f"{name}: {min(per_seg)} periods checked in a segment of modulus "
                                 f"{plan[per_seg.index(min(per_seg))][2]}, {MIN_PER} needed")
            out["static_min_n"] = min(out.get("static_min_n", MIN_PER + 99), min(per_seg))
            out["static_err"] += w
            out["static_n"] += n
            pw.append(-r["ivdd"] * vdd * 1e3)
            pwb.append(-r["ibuf"] * vdd * 1e3)
        else:
            out["sweep"][f] = (w, n)
    if phase is not None:
        r = phase[0].result()
        out["swing"].append(min(r["swing_p"], r["swing_n"]))
    out["power_mw"] = float(np.mean(pw)) if pw else float("nan")
    out["buf_power_mw"] = float(np.mean(pwb)) if pwb else float("nan")
    return out


def tank_of(prev):
    """The tank figures that the VCO part measured; a missing one stops the part."""
    vco = prev.get("vco") or {}
    missing = [k for k in TANK_NEED if k not in vco]
    if missing:
        raise BenchError(f"the vco part gave no {', '.join(missing)}: the divider's input "
                         "frequencies, swing, common mode and source impedance come from it")
    tank = {"amp": vco["vco_swing_min_v"], "cm": vco["vco_swing_cm_v"], "rp": vco["vco_rp_ohm"]}
    for k, v in tank.items():
        if not v > 0:
            raise BenchError(f"the vco part gave {k} = {v}")
    return tank, vco["vco_fmin_ghz"] * 1e9, 1.05 * vco["vco_fmax_ghz"] * 1e9


def check_swing(tag, got, amp):
    lo, hi = min(got), max(got)
    if hi > SWING_TOL[1] * amp or lo < SWING_TOL[0] * amp:
        raise BenchError(f"div{tag}: the tank nodes swung {lo:.4f} to {hi:.4f} V a side against "
                         f"the {amp:.4f} V asked (allowed {SWING_TOL[0]} to {SWING_TOL[1]} x)")
    return lo, hi


def _commit(root):
    """The commit of the checkout at root, for the table's provenance line."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, cwd=root).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, cwd=root).stdout.strip()
        return head + (" with local changes" if dirty else "")
    except OSError:
        return "unknown commit"


def write_divmm_table(ctx, tank, fin):
    """The tank that the mismatch bench drives (tt only): a table of four figures, its first
    line naming its generator and run."""
    path = ctx.path("div", "divmm_tank.txt")
    with open(path, "w") as f:
        f.write(f"# written by benches/parts/div.py (blocks bench, div part) at {ctx.corner}, "
                f"run folder {ctx.dir}, commit {_commit(ctx.root)}; VCO figures from the vco "
                "part of the same run\n")
        f.write(f"fin_ghz = {fin / 1e9:.6f}\n")
        f.write(f"swing_v = {tank['amp']:.6f}\n")
        f.write(f"cm_v = {tank['cm']:.6f}\n")
        f.write(f"rp_ohm = {tank['rp']:.3f}\n")
    return path


def measure(ctx, prev):
    tank, fmin, ftop = tank_of(prev)
    ph_top, first_top = queue_first(ctx, ftop, tank, "", GROUPS, REPS_TOP, True)
    ph_min, first_min = queue_first(ctx, fmin, tank, "_fmin", GROUPS, REPS_FMIN, False)

    tied_top = queue_tied(ctx, ftop, tank, "", ph_top,
                          [("mash", MASH_SEQ, T_MASH), ("window", WINDOW_SEQ, T_LATE)])
    tied_min = queue_tied(ctx, fmin, tank, "_fmin", ph_min, [("mash", MASH_SEQ, T_MASH)])
    top = judge(ctx, first_top + tied_top, ph_top)
    low = judge(ctx, first_min + tied_min, ph_min)
    s_top = check_swing("", top["swing"], tank["amp"])
    s_min = check_swing("_fmin", low["swing"], tank["amp"])

    e_top = top["static_err"] + top["mash_err"] + top["window_err"]
    e_min = low["static_err"] + low["mash_err"]
    errors = e_top + e_min
    fmax = ftop if e_top == 0 else 0.0
    if e_top == 0:
        for f in sorted(top["sweep"]):
            w, n = top["sweep"][f]
            if w or n == 0:
                break
            fmax = f
    for tag, r in (("", top), ("_fmin", low)):
        show(f"div{tag}_static_periods", r["static_n"])
        show(f"div{tag}_static_errors", r["static_err"])
        # the least periods checked in any static segment (every modulus, after start-up or a change of p)
        show(f"div{tag}_static_min_periods", r["static_min_n"])
        show(f"div{tag}_mash_periods", r["mash_n"])
        show(f"div{tag}_mash_errors", r["mash_err"])
        # largest |period - N / fin| in the MASH decks: div's pattern-dependent edge shift (a
        # deterministic error at the PFD for the noise budget), in ps
        show(f"div{tag}_mash_dev_ps", r["mash_dev"] * 1e12)
    show("div_window_periods", top["window_n"])
    show("div_window_errors", top["window_err"])
    for f in sorted(top["sweep"]):
        show(f"div_sweep_{f / ftop:.1f}x_errors", top["sweep"][f][0])
    # the tank as driven: asked swing, and the least and largest single-ended peak reached
    show("div_swing_asked_v", tank["amp"])
    show("div_swing_fmax_min_v", s_top[0])
    show("div_swing_fmax_max_v", s_top[1])
    show("div_swing_fmin_min_v", s_min[0])
    show("div_swing_fmin_max_v", s_min[1])
    show("div_tank_cm_v", tank["cm"])
    show("div_tank_rp_ohm", tank["rp"])
    show("div_errors_fmin", e_min)
    show("div_errors_fmax", e_top)
    show("div_errors", errors)
    show("div_fin_ghz", ftop / 1e9)
    show("div_fmin_ghz", fmin / 1e9)
    show("div_power_mw", top["power_mw"])
    # the output buffer on the tank, from its own supply source (not part of div_power_mw)
    show("div_buf_power_mw", top["buf_power_mw"])
    show("div_fmax_ghz", fmax / 1e9)
    if ctx.corner.startswith("tt"):
        write_divmm_table(ctx, tank, ftop)
    return {"div_errors": errors, "div_errors_fmin": e_min, "div_errors_fmax": e_top,
            "div_fin_ghz": ftop / 1e9, "div_power_mw": top["power_mw"], "div_fmax_ghz": fmax / 1e9}
