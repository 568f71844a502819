"""Duty bench figures: the output's duty before and after the trim, from the deck's windows.

The post script of the bench dcc (benches/dcc.sp; signoff runs it after each run of the deck, in
the project's root, with SIGNOFF_DIR the run's folder and SIGNOFF_VDD its supply). The deck
writes two windows of its transient with wrdata, each a whole number of vectors on one time scale:
  dcc_pre.txt  the last periods before chop first rises: trim at mid-code (100000), chop = 0,
               the corrector settled; columns clk_out, clk_outb, bo, inp - inn
  dcc_fin.txt  the last periods of the run, after the search: columns clk_out, clk_outb, bo,
               inp - inn, chop, done
  dcc_srch.txt from the pre-trim window's start to the run's end: columns vc, chop and the
               integrator's vds - vdsat of Xm1, Xm2, Xmt, Xm3, Xm4 (|vds| - |vdsat| for the PMOS
               loads Xm3, Xm4), as the deck computes them from the devices' operating points
Duty of a single-ended signal: the share of whole periods, from its first rising crossing of
vdd / 2 in the window to its last, that it spends above vdd / 2; crossings are interpolated
linearly between time points. The input's duty is that of inp - inn about 0 V, the
differential duty that of clk_out - clk_outb about 0 V.
DR-8: the integrator's output vc over every chop = 1 reading, its least and greatest value at the
points where chop is above vdd / 2 (dcc_vc_chop1_min_v, dcc_vc_chop1_max_v). R-8: each device's
least vds - vdsat over the search window, in mV (dcc_int_margin_<device>_mv), and the least of
them (dcc_int_margin_mv); the device is the one whose own figure equals it.
The row's figure (duty_pretrim_pct, duty_trimmed_pct) is the duty of whichever of clk_out and
clk_outb lies farther from 50 %: the forwarded clock is the pair, and each output drives a pad
driver of its own. Each output's duty, the differential duty and the input's are printed beside it.
A window that is missing, garbled, holds fewer than N_MIN whole periods or a period more than 1 %
off the clock's, a final window where done is not 1 or chop is not 0 throughout, or a search
window with no point at chop = 1, stops the script with a non-zero exit: no figure is printed.
"""
import os
import sys

import numpy as np

F_CLK = 2.4e9
N_MIN = 30           # whole periods a window must hold (the deck writes 40 and a little more)

PRE = ("clk_out", "clk_outb", "bo", "vin")
FIN = ("clk_out", "clk_outb", "bo", "vin", "chop", "done")
MARGIN_DEVICES = ("xm1", "xm2", "xmt", "xm3", "xm4")
SRCH = ("vc", "chop") + tuple(f"m_{d}" for d in MARGIN_DEVICES)


class PostError(RuntimeError):
    """A window is missing, garbled or not what the deck should have written."""


def read_window(path, names):
    """wrdata's columns (scale, value) for each of names, on one scale: {'t': ..., name: ...}."""
    if not os.path.exists(path):
        raise PostError(f"{os.path.basename(path)} is missing: the deck did not write it")
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise PostError(f"{os.path.basename(path)}: not a table of numbers ({e})")
    if a.shape[1] != 2 * len(names):
        raise PostError(f"{os.path.basename(path)}: {a.shape[1]} columns, {2 * len(names)} expected")
    if a.shape[0] < 4:
        raise PostError(f"{os.path.basename(path)}: {a.shape[0]} rows")
    t = a[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(a[:, 2 * k], t):
            raise PostError(f"{os.path.basename(path)}: column {names[k]} is on another time scale")
    if not np.all(np.isfinite(a)) or not np.all(np.diff(t) > 0):
        raise PostError(f"{os.path.basename(path)}: time does not rise, or a value is not finite")
    w = {"t": t}
    for k, n in enumerate(names):
        w[n] = a[:, 2 * k + 1]
    return w


def crossings(t, x, th):
    """Times where x crosses th, interpolated, and whether each is rising."""
    s = x > th
    i = np.nonzero(s[1:] != s[:-1])[0]
    tc = t[i] + (th - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i])
    return tc, s[i + 1]


def duty(t, x, th, what="signal"):
    """(duty in %, mean period) over the whole periods from the first rising crossing to the last."""
    tc, up = crossings(t, x, th)
    r = tc[up]
    if len(r) < N_MIN + 1:
        raise PostError(f"{what}: {max(len(r) - 1, 0)} whole periods in the window, {N_MIN} needed")
    f = tc[~up]
    high = 0.0
    for a, b in zip(r[:-1], r[1:]):
        fa = f[(f > a) & (f < b)]
        if len(fa) != 1:
            raise PostError(f"{what}: {len(fa)} falling crossings in the period from {a:.6e} s")
        high += fa[0] - a
    n = len(r) - 1
    per = (r[-1] - r[0]) / n
    if abs(per * F_CLK - 1) > 0.01:
        raise PostError(f"{what}: mean period {per * 1e12:.2f} ps, the clock's is {1e12 / F_CLK:.2f} ps")
    return 100 * high / (r[-1] - r[0]), per


def farther(a, b):
    """Of two duties, the one farther from 50 % (the first on a tie)."""
    return b if abs(b - 50) > abs(a - 50) else a


def window_figures(w, vdd, tag):
    """Each output's, the differential and the input's duty in the window, and the row's figure."""
    vh = vdd / 2
    d = {"out": duty(w["t"], w["clk_out"], vh, f"{tag} clk_out")[0],
         "outb": duty(w["t"], w["clk_outb"], vh, f"{tag} clk_outb")[0],
         "diff": duty(w["t"], w["clk_out"] - w["clk_outb"], 0.0, f"{tag} clk_out - clk_outb")[0],
         "bo": duty(w["t"], w["bo"], vh, f"{tag} bo")[0],
         "in": duty(w["t"], w["vin"], 0.0, f"{tag} inp - inn")[0]}
    d["row"] = farther(d["out"], d["outb"])
    return d


def check_final(w, vdd):
    """The final window must lie after the search (done = 1) with chop at 0 throughout."""
    if not np.all(w["done"] > 0.9 * vdd):
        raise PostError("final window: done is not 1 throughout (the search had not ended)")
    if not np.all(w["chop"] < 0.1 * vdd):
        raise PostError("final window: chop is not 0 throughout")


def chop1_range(w, vdd):
    """(least, greatest) vc over the points of the search window where chop is at 1 (DR-8)."""
    on = w["chop"] > vdd / 2
    if not np.any(on):
        raise PostError("search window: chop is never 1 (no chop = 1 reading)")
    return float(np.min(w["vc"][on])), float(np.max(w["vc"][on]))


def int_margins(w):
    """Each device's least vds - vdsat in mV over the search window, and (device, least) of all (R-8)."""
    m = {d: 1000 * float(np.min(w[f"m_{d}"])) for d in MARGIN_DEVICES}
    worst = min(MARGIN_DEVICES, key=lambda d: m[d])
    return m, (worst, m[worst])


def figures(folder, vdd):
    pre = window_figures(read_window(os.path.join(folder, "dcc_pre.txt"), PRE), vdd, "pre-trim")
    wf = read_window(os.path.join(folder, "dcc_fin.txt"), FIN)
    check_final(wf, vdd)
    fin = window_figures(wf, vdd, "trimmed")
    out = {"duty_pretrim_pct": pre["row"], "duty_trimmed_pct": fin["row"]}
    for tag, d in (("pre", pre), ("fin", fin)):
        for k in ("out", "outb", "diff", "bo", "in"):
            out[f"dcc_{tag}_{k}_duty_pct"] = d[k]
    ws = read_window(os.path.join(folder, "dcc_srch.txt"), SRCH)
    out["dcc_vc_chop1_min_v"], out["dcc_vc_chop1_max_v"] = chop1_range(ws, vdd)
    m, (dev, least) = int_margins(ws)
    for d in MARGIN_DEVICES:
        out[f"dcc_int_margin_{d}_mv"] = m[d]
    out["dcc_int_margin_mv"] = least
    out["_margin_device"] = dev
    return out


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as e:
        print(f"dcc_post: SIGNOFF_DIR and SIGNOFF_VDD must be set ({e})", file=sys.stderr)
        return 1
    try:
        out = figures(folder, vdd)
    except PostError as e:
        print(f"dcc_post: {e}", file=sys.stderr)
        return 1
    out.pop("_margin_device")
    for k, v in out.items():
        print(f"{k} = {v:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
