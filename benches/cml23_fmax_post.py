"""cml23 fmax: which input frequencies the cell divides right at, held and in the divider chain.

The deck (benches/cml23_fmax.sp) drives a tank (Norton form, at the VCO's smallest swing or a
fraction sw of it, with the VCO's Rp and common mode, the output buffer on it) that feeds, one run
at a time, either cml23 with p and modin held (low, divide by 2, until 40 input periods; high,
divide by 3, after), loaded as mmd.spice loads it, or the whole divider (mmd.spice), whose first
tspc23 closes cml23's modin, at moduli 16, 31, 17 and 30 (from 0, 100, 230 and 320 input
periods). It writes plan.txt (the supply and the smallest swing, then a line a run: file, fin, sw,
input periods) and a file a run: held_K_S and search_S (time, F, tank), chain_K_S (time, F of the
divider's cml23, div, tank); F and the tank are differential.

Runs: held at ten frequencies 0.95 x fmin + k x 0.1 GHz (k = 0..9), the chain at k = 0, 3, 6, each at
sw = 1 and 0.67; held 100 input periods, the chain 446; the search at fmin, held, 100 input
periods, at sw = 0.67 x 0.85^j (j = 0..5).

Judged, every edge:
  held   F's rising edges (F crossing +40 mV after it was below -40 mV: the hysteresis keeps a
         runt from counting; the crossing time is the zero crossing) in [10, 40) input periods
         are 2 input periods apart, in [46, end) 3 apart, each within 1/4 input period, and there
         are as many as the window holds (no missed and no extra edge).
  chain  div's rising edges (vdd / 2) in each modulus's segment, from the first that comes 1 ns
         or more after p changed (a period that began earlier may have read either p) and
         skipping the run's first: every period N input periods within 1/4, and as many as fit
         (a missing period counts as wrong); cml23's own F between the first and last of those
         edges: every period 2 or 3 input periods within 1/4, and exactly p0 periods of 3 in
         each period of div (the swallow once when p0 = 1, never when p0 = 0).
  tank   its single-ended peak (the differential peak-to-peak / 4, after 20 input periods)
         within 0.93-1.03 of the swing asked in every run, or the bench fails: the tank is the
         test's input.
A frequency passes held (chain) when both swings ran clean. fmax_held_ghz and fmax_chain_ghz are
the highest frequencies of their lists up to which every step from the bottom passed (a failure
ends the steps; the bottom step failing gives 0); fmax_ghz, the row's figure, is the lower.
fmin_swing_v: the lowest swing of the search at fmin down to which every level divided right held
(both moduli), in volts a side at the tank. A missing or unreadable run fails the bench.
"""
import os
import sys

import numpy as np

HELD_K = tuple(range(10))    # frequencies 0.95 x fmin + k x 0.1 GHz of the held sweep
CHAIN_K = (0, 3, 6)          # and of the chain (to 2.74-2.75 GHz, past the row's 2.7)
SWINGS = ("1", "0.67")       # sw of the sweep, as the deck names its files
SEARCH = ("0.67", "0.57", "0.48", "0.41", "0.35", "0.30")
P_HELD = 100                 # input periods of a held or search run
P_CHAIN = 446                # of a chain run
HELD2 = (10, 40)             # divide-by-2 window, input periods
HELD3_FROM = 46              # divide-by-3 window from here to the run's end
SEGMENTS = ((0, 100, 16), (100, 230, 31), (230, 320, 17), (320, 446, 30))
MARGIN = 1e-9                # a div period counts under new p only if it starts this long after
HYST = 0.04                  # V, each side of zero, for F
TOL = 0.25                   # allowed period error, input periods
SETTLE = 20                  # input periods before the tank's swing is read
SWING_TOL = (0.93, 1.03)


class PostError(RuntimeError):
    """A run's file or the plan is missing or garbled, or a tank swung off its asked level."""


def rising_edges(t, v, hyst=HYST):
    """Zero crossings upward (linearly interpolated) of v, counted only after v was below -hyst
    and once it reaches +hyst."""
    edges = []
    armed = False
    last_zero = None
    for i in range(1, len(t)):
        if v[i] < -hyst:
            armed = True
            last_zero = None
        if armed and v[i - 1] < 0 <= v[i]:
            last_zero = t[i - 1] + (t[i] - t[i - 1]) * (0 - v[i - 1]) / (v[i] - v[i - 1])
        if armed and v[i] >= hyst and last_zero is not None:
            edges.append(last_zero)
            armed = False
            last_zero = None
    return edges


def crossings(t, v, th):
    """Upward crossings of th (a CMOS signal)."""
    k = np.where((v[:-1] < th) & (v[1:] >= th))[0]
    return list(t[k] + (th - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k]))


def judge_window(edges, tin, t0, t1, n):
    """(clean, message): edges in [t0, t1) n input periods apart, none missed or extra."""
    e = [x for x in edges if t0 <= x < t1]
    span = (t1 - t0) / tin
    want = int(span // n)
    if len(e) < want - 1 or len(e) > want + 1:
        return False, f"{len(e)} edges in {span:.0f} input periods, {want} expected"
    per = np.diff(e) / tin
    bad = [p for p in per if abs(p - n) > TOL]
    if bad:
        return False, f"periods of {', '.join(f'{p:.2f}' for p in bad[:4])} against {n}"
    if len(per) < want - 2 or len(per) == 0:
        return False, f"{len(per)} periods, {max(want - 2, 1)} at least expected"
    return True, f"{len(per)} periods of {n}"


def judge_held(t, fa, tin, periods):
    """Divide by 2 then by 3: [(clean, message)] for the two windows."""
    e = rising_edges(t, fa)
    return [judge_window(e, tin, HELD2[0] * tin, HELD2[1] * tin, 2),
            judge_window(e, tin, HELD3_FROM * tin, periods * tin, 3)]


def judge_chain(t, fb, div, tin, vdd, segments=SEGMENTS):
    """[(clean, message)] for each modulus's segment of the divider run."""
    d = crossings(t, div, vdd / 2)
    first = d[0] if d else None
    f = rising_edges(t, fb)
    out = []
    for s0, s1, n in segments:
        lo, hi = s0 * tin + MARGIN, s1 * tin
        e = [x for x in d if lo <= x <= hi and x != first]
        start = e[0] if e else lo
        due = int((hi - start) / (n * tin) + 1e-6)
        per = np.diff(e) / tin
        bad = [p for p in per if abs(p - n) > TOL]
        if bad or len(per) < due or len(per) == 0:
            what = f"periods of {', '.join(f'{p:.2f}' for p in bad[:4])}" if bad else \
                f"{len(per)} periods where {max(due, 1)} fit"
            out.append((False, f"modulus {n}: {what}"))
            continue
        fe = [x for x in f if e[0] <= x < e[-1]]
        fp = np.diff([x for x in f if e[0] <= x <= e[-1] + 3.5 * tin]) / tin
        odd = [p for p in fp if min(abs(p - 2), abs(p - 3)) > TOL]
        threes = sum(1 for x, p in zip(fe, fp) if abs(p - 3) <= TOL)
        p0 = (n - 16) & 1
        if odd:
            out.append((False, f"modulus {n}: cml23's F periods of "
                               f"{', '.join(f'{p:.2f}' for p in odd[:4])} input periods"))
        elif threes != p0 * len(per):
            out.append((False, f"modulus {n}: {threes} swallows of cml23 in {len(per)} periods "
                               f"of div, {p0 * len(per)} due"))
        else:
            out.append((True, f"modulus {n}: {len(per)} periods"))
    return out


def tank_swing(t, dv, tin):
    m = t >= SETTLE * tin
    return (np.max(dv[m]) - np.min(dv[m])) / 4


def read_plan(folder):
    path = os.path.join(folder, "plan.txt")
    if not os.path.exists(path):
        raise PostError("plan.txt: missing (the deck did not start its runs)")
    vdd = vs = None
    runs = {}
    with open(path) as fh:
        for line in fh:
            w = line.split()
            if not w:
                continue
            if w[0] == "#":
                if len(w) == 6 and w[1] == "vdd" and w[3] == "smallest":
                    vdd, vs = float(w[2]), float(w[5])
                continue
            if len(w) != 4:
                raise PostError(f"plan.txt: line not understood: {line.strip()!r}")
            runs[w[0]] = (float(w[1]), w[2], int(w[3]))
    if vdd is None or not vs > 0:
        raise PostError("plan.txt: no supply and swing line")
    return vdd, vs, runs


def read_run(path, cols):
    if not os.path.exists(path):
        raise PostError(f"{path}: missing (the deck did not write this run)")
    try:
        data = np.loadtxt(path)
    except ValueError as e:
        raise PostError(f"{path}: garbled ({e})")
    if data.ndim != 2 or data.shape[1] != cols or data.shape[0] < 100:
        raise PostError(f"{path}: {data.shape} is not {cols} columns of a run")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PostError(f"{path}: time does not increase")
    return data


def top_of(passed, freqs):
    """Highest frequency up to which every step from the bottom passed, and the count."""
    best, count = 0.0, 0
    for ok, f in zip(passed, freqs):
        if not ok:
            break
        best, count = f, count + 1
    return best, count


def want_runs():
    """(file, input periods) of every run the deck must have made."""
    return ([(f"held_{k}_{s}.txt", P_HELD) for k in HELD_K for s in SWINGS]
            + [(f"chain_{k}_{s}.txt", P_CHAIN) for k in CHAIN_K for s in SWINGS]
            + [(f"search_{s}.txt", P_HELD) for s in SEARCH])


def main(folder):
    vdd, vs, runs = read_plan(folder)
    for name, per in want_runs():
        if name not in runs:
            raise PostError(f"plan.txt lists no {name}")
        if runs[name][2] != per:
            raise PostError(f"{name}: {runs[name][2]} input periods, {per} expected")
    reached = []

    def load(name, cols):
        fin, sw, per = runs[name]
        d = read_run(os.path.join(folder, name), cols)
        reached.append(tank_swing(d[:, 0], d[:, -1], 1 / fin) / (float(sw) * vs))
        return fin, sw, per, d

    tops = {}
    for part, ks in (("held", HELD_K), ("chain", CHAIN_K)):
        passed, freqs = [], []
        for k in ks:
            ok_all = True
            for s in SWINGS:
                fin, sw, per, d = load(f"{part}_{k}_{s}.txt", 3 if part == "held" else 4)
                if part == "held":
                    res = [(ok, f"/{n}: {m}") for (ok, m), n in
                           zip(judge_held(d[:, 0], d[:, 1], 1 / fin, per), (2, 3))]
                else:
                    res = judge_chain(d[:, 0], d[:, 1], d[:, 2], 1 / fin, vdd, SEGMENTS)
                for ok, msg in res:
                    print(f"# {part} {fin / 1e9:.3f} GHz, swing x{s}, {msg}"
                          f"{'' if ok else ': FAILED'}")
                ok_all = ok_all and all(ok for ok, _ in res)
            passed.append(ok_all)
            freqs.append(runs[f"{part}_{k}_{SWINGS[0]}.txt"][0])
        tops[part] = top_of(passed, freqs) + (len(ks),)
    lowest, levels, fmin_hz = None, 0, None
    for s in SEARCH:
        fin, sw, per, d = load(f"search_{s}.txt", 3)
        fmin_hz = fin
        h = judge_held(d[:, 0], d[:, 1], 1 / fin, per)
        ok = all(o for o, _ in h)
        print(f"# search at fmin {fin / 1e9:.3f} GHz, swing {float(sw) * vs:.4f} V (x{s}), held: "
              f"{'clean' if ok else 'FAILED'} ({'; '.join(m for _, m in h)})")
        if not ok:
            break
        lowest, levels = float(sw) * vs, levels + 1
    lo, hi = min(reached), max(reached)
    if lo < SWING_TOL[0] or hi > SWING_TOL[1]:
        raise PostError(f"the tank swung {lo:.3f} to {hi:.3f} x the swing asked (allowed "
                        f"{SWING_TOL[0]} to {SWING_TOL[1]})")
    for part, (top, n, of) in tops.items():
        if n == of:
            print(f"# {part}: every step passed; {top / 1e9:.3f} GHz, the list's top, is a lower bound")
    fh, fc = tops["held"][0], tops["chain"][0]
    print(f"fmax_held_ghz = {fh / 1e9:.3f}")
    print(f"fmax_chain_ghz = {fc / 1e9:.3f}")
    print(f"fmax_ghz = {min(fh, fc) / 1e9:.3f}")
    print(f"steps_held = {tops['held'][1]}")
    print(f"steps_chain = {tops['chain'][1]}")
    print(f"swing_asked_v = {vs:.4f}")
    print(f"swing_reached_min_ratio = {lo:.3f}")
    print(f"swing_reached_max_ratio = {hi:.3f}")
    print(f"fmin_search_ghz = {fmin_hz / 1e9:.3f}")
    print(f"fmin_swing_levels_passed = {levels}")
    if lowest is None:
        print("# no level of the search divided right at fmin: fmin_swing_v not printed")
    else:
        print(f"fmin_swing_v = {lowest:.4f}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    try:
        main(folder)
    except PostError as e:
        print(f"cml23_fmax_post: {e}", file=sys.stderr)
        sys.exit(1)
    # the drawn cell's wiring on each net and its area, from the netlist the bench simulated
    import cml23_wiring
    try:
        cml23_wiring.report(os.environ["SIGNOFF_NETLIST"])
    except (KeyError, OSError, cml23_wiring.WiringError) as e:
        print(f"cml23_fmax_post: wiring: {e}", file=sys.stderr)
        sys.exit(1)
