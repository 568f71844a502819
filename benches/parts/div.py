"""Divider bench part: the MMD (circuits/mmd.spice over cml23, cml2cmos, 3 x tspc23).

Input: an ideal differential sine at fin = 1.05 x the VCO's top (prev["vco"]["vco_fmax_ghz"]),
at the tank's common mode and single-ended peak that the VCO part measured (vco_cm_v,
vco_amp_v); 20 uA ideal sinks on ib_cml and ib_div.

Checks, each period of div (rising edge to rising edge) against N x 1/fin within 1/4 input period:
  static   every modulus 16..31, p held, three or more periods each after start-up and after
           each change of p (four decks of four moduli, p stepped between moduli)
  mash     a MASH 1-1 sequence of ratios 22..25 (24-bit accumulators, fraction 0.939 = 23.939,
           a stretch of 18 periods in which all four ratios occur), p changed 0.1 ns and 1.0 ns
           after each expected rising edge of div (the MASH registers p on div's rising edge)
  window   moduli alternating 16/31/17/30 with p changed 4.0 ns after each expected rising edge:
           the late end of the p window that circuits/mmd.spice documents
  sweep    moduli 17 and 31 at 1.1, 1.2 and 1.3 x fin, for the highest frequency verified
A period that is missing (no edge where one is due) counts as wrong. Prints div_errors (all
wrong periods at fin), div_fin_ghz, div_power_mw (mean over the static decks), div_fmax_ghz
(highest input frequency at which every check ran clean), the count of each check, and
div_mash_dev_ps, the largest shift of a period from N x 1/fin in the MASH decks (the divider's
pattern-dependent edge error that the PFD sees).
"""
import os

import numpy as np

from spice import BenchError, prefetch, show, submit

MMD = "circuits/mmd.spice"
STEPS = 50            # time steps per input cycle (frequency work)
TOL = 0.25            # allowed period error, in input periods
MARGIN = 1e-9         # a period counts under new p only if it starts this long after the change
PWIN = (0.1e-9, 1.0e-9, 4.0e-9)   # p edges after div's rising edge: MASH at the first two, window at the last
TEDGE = 50e-12        # rise/fall time of the p drivers
T_P0 = 100e-12        # every p bit is 0 (modulus 16) at time 0 and takes the deck's first value here


def mash11(frac, n, skip):
    """MASH 1-1, 24-bit accumulators from zero: ratios 23 + y, y in -1..2; n of them after skip."""
    m = 1 << 24
    f = int(round(frac * m))
    a1 = a2 = c2p = 0
    out = []
    for k in range(skip + n):
        a1 += f
        c1 = a1 >> 24
        a1 &= m - 1
        a2 += a1
        c2 = a2 >> 24
        a2 &= m - 1
        if k >= skip:
            out.append(23 + c1 + c2 - c2p)
        c2p = c2
    return out


MASH_SEQ = mash11(0.939, 18, 676)   # contains 22, 23, 24 and 25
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


def deck(fin, cm, amp, vdd, changes, tstop, tpow=None):
    """Deck body: the MMD on an ideal tank, p from PWL sources; writes div.txt, prints ivdd."""
    t0 = tpow if tpow is not None else 0.2 * tstop
    body = [
        f".param fin={fin:.6e}",
        "Vss vss 0 0",
        "Vdd vdd 0 {vdd}",
        "* the bias block's 20 uA sinks, ideal",
        "Iib1 ib_cml vss 20u",
        "Iib2 ib_div vss 20u",
        "* the tank: an ideal differential sine at its measured common mode and peak",
        f"Vcp clkp vss sin({cm:.4f} {amp:.4f} {fin:.6e} 0 0 0)",
        f"Vcn clkn vss sin({cm:.4f} {amp:.4f} {fin:.6e} 0 0 180)",
        *pwl_sources(changes, vdd),
        "X1 vdd vss ib_cml ib_div clkp clkn p0 p1 p2 p3 div mmd",
        ".option method=trap",
        f".tran {1 / fin / STEPS:.6e} {tstop:.6e} 0",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran ivdd avg i(vdd) from={t0:.6e} to={tstop:.6e}",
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
            d += 1.5 * n * T            # start-up: the first period is never counted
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
        return len(seq), len(seq)
    a = [x for x in edges if x >= near[0]][:len(seq) + 1]
    per = np.diff(a) / T
    wrong = sum(1 for k, p in enumerate(per) if abs(p - seq[k]) > TOL) + (len(seq) - len(per))
    dev = max((abs(p - seq[k]) * T for k, p in enumerate(per)), default=float("nan"))
    return wrong, len(seq), dev


def run_checks(ctx, fin, cm, amp, tag=""):
    """Every deck of the part, through the bench's one queue of ctx.jobs ngspice runs: the phase
    deck first (the p-tied decks need its edges), the static and sweep decks beside it, longest
    first, then the p-tied decks as soon as the phase deck has given the edges; each deck starts
    whenever a run ends, so no run waits on the phase deck."""
    vdd = ctx.vdd
    T = 1 / fin
    # the phase deck (short): the rising edges of div that the p-tied decks start from
    n0, m_ref = 24, 3
    name_ph = f"div{tag}_phase"
    ph = submit(ctx, (name_ph, deck(fin, cm, amp, vdd, [(0.0, n0)], (m_ref + 0.6) * n0 * T + 2 * T),
                      ["ivdd"], [MMD]), prio=float("inf"))

    futs, meta = [], []
    # every modulus, p held
    groups = [[16, 31, 20, 27], [17, 30, 21, 26], [18, 29, 22, 25], [19, 28, 23, 24]]
    for g in groups:
        segs, ch, tstop = static_plan(fin, g)
        name = f"div{tag}_static_{'_'.join(map(str, g))}"
        futs.append(submit(ctx, (name, deck(fin, cm, amp, vdd, ch, tstop), ["ivdd"], [MMD])))
        meta.append(("static", name, segs, fin))
    # above fin: the highest input frequency verified
    for k in (1.1, 1.2, 1.3):
        f = k * fin
        segs, ch, tstop = static_plan(f, [17, 31])
        name = f"div{tag}_sweep_{k:.1f}"
        futs.append(submit(ctx, (name, deck(f, cm, amp, vdd, ch, tstop), ["ivdd"], [MMD])))
        meta.append((f"sweep{k:.1f}", name, segs, f))

    # the decks of the blocks bench's later parts that need nothing from this one, behind all of
    # this part's: they fill the runs that this part's last decks leave idle
    from parts import bias, cal, drift
    prefetch(ctx, bias.jobs(ctx) + cal.jobs(ctx) + drift.first_jobs(ctx))

    ph.result()
    ref = rising_edges(ctx, name_ph, vdd)
    if len(ref) < m_ref:
        raise BenchError(f"{name_ph}: {len(ref)} rising edges of div, {m_ref} needed for the p timing")
    # p tied to div: the MASH sequence at two delays, the window's late end with extreme moduli
    for kind, seq, d in (("mash", MASH_SEQ, PWIN[0]), ("mash", MASH_SEQ, PWIN[1]),
                         ("window", WINDOW_SEQ, PWIN[2])):
        ch, e0, tstop = tied_plan(ref, m_ref, seq, n0, fin, d)
        name = f"div{tag}_{kind}_{d * 1e9:.1f}ns"
        futs.append(submit(ctx, (name, deck(fin, cm, amp, vdd, ch, tstop), ["ivdd"], [MMD])))
        meta.append((kind, name, (e0, seq), fin))
    res = [f.result() for f in futs]

    out = {"static_err": 0, "static_n": 0, "sweep": {}}
    pw = []
    for (kind, name, plan, f), r in zip(meta, res):
        e = rising_edges(ctx, name, vdd)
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
        else:
            out["sweep"][f] = (w, n)
    out["power_mw"] = float(np.mean(pw))
    return out


def measure(ctx, prev):
    vco = prev.get("vco")
    need = ("vco_fmax_ghz", "vco_cm_v", "vco_amp_v")
    if not vco or any(k not in vco for k in need):
        raise BenchError("the vco part has not run (needs vco_fmax_ghz, vco_cm_v, vco_amp_v): "
                         "the divider's input frequency and levels come from it")
    fin = 1.05 * vco["vco_fmax_ghz"] * 1e9
    cm, amp = vco["vco_cm_v"], vco["vco_amp_v"]
    r = run_checks(ctx, fin, cm, amp)
    errors = r["static_err"] + r["mash_err"] + r["window_err"]
    fmax = fin if errors == 0 else 0.0
    if errors == 0:
        for f in sorted(r["sweep"]):
            w, n = r["sweep"][f]
            if w or n == 0:
                break
            fmax = f
    show("div_static_periods", r["static_n"])
    show("div_static_errors", r["static_err"])
    # the least periods checked in any static segment (every modulus, after start-up or a change of p)
    show("div_static_min_periods", r["static_min_n"])
    show("div_mash_periods", r["mash_n"])
    show("div_mash_errors", r["mash_err"])
    # largest |period - N / fin| in the MASH decks: div's pattern-dependent edge shift (a
    # deterministic error at the PFD for the noise budget), in ps
    show("div_mash_dev_ps", r["mash_dev"] * 1e12)
    show("div_window_periods", r["window_n"])
    show("div_window_errors", r["window_err"])
    for f in sorted(r["sweep"]):
        show(f"div_sweep_{f / fin:.1f}x_errors", r["sweep"][f][0])
    show("div_errors", errors)
    show("div_fin_ghz", fin / 1e9)
    show("div_power_mw", r["power_mw"])
    show("div_fmax_ghz", fmax / 1e9)
    return {"div_errors": errors, "div_fin_ghz": fin / 1e9, "div_power_mw": r["power_mw"],
            "div_fmax_ghz": fmax / 1e9}
