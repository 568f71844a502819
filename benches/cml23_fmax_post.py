"""cml23 fmax: which input frequencies the drawn cell divides cleanly, and the highest.

The deck (benches/cml23_fmax.sp) drives cml23 alone, extracted, through the tank's impedance at the
VCO's smallest swing, loaded by the divider's cml2cmos_hi, at a fixed upward list of input
frequencies, each with p and modin held low (divide by 2) and held high (divide by 3), 60 input
periods a run, and writes fmax_F_N.txt (time, v(f0p), time, v(f0n), time, v(c1)).

A run is clean when, over its last 40 input periods, the cell's differential output F = f0p - f0n
gives rising edges (F crossing +40 mV after it was below -40 mV: the hysteresis keeps a runt that
never reaches the other level from counting) whose every period is N input periods within 1/4
input period, and there are as many edges as that window holds (floor(40 / N), or one fewer where
the window cuts an edge off): no missed and no extra edge.
A frequency passes when both moduli run clean. fmax_ghz is the highest frequency of the list up
to which every step passed (a failure ends the steps; a pass above a failure does not count).
Every run of the list must be there: a missing or unreadable file fails the bench.
Prints fmax_ghz, and steps_passed (the count of frequencies from the bottom that passed).
"""
import math
import os
import sys

import numpy as np

FREQS = [2.2e9, 2.4e9, 2.6e9, 2.8e9, 3.0e9, 3.2e9, 3.4e9, 3.6e9, 3.8e9, 4.0e9, 4.2e9]
MODULI = (2, 3)
PERIODS = 60        # input periods a run (the deck's tstop)
JUDGED = 40         # the last ones judged
HYST = 0.04         # V, each side of zero
TOL = 0.25          # allowed period error, in input periods


class PostError(RuntimeError):
    """A run's file is missing or garbled."""


def rising_edges(t, v, hyst=HYST):
    """Times where v rises through zero, counted only after v was below -hyst and once it
    reaches +hyst (the crossing time itself is the zero crossing, linearly interpolated)."""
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


def judge(t, diff, fin, n):
    """(clean, message) for one run: periods of the rising edges in the last JUDGED input periods."""
    tin = 1.0 / fin
    t0 = (PERIODS - JUDGED) * tin
    edges = [e for e in rising_edges(t, diff) if e >= t0]
    want = JUDGED // n
    if len(edges) < want - 1 or len(edges) > want + 1:
        return False, f"{len(edges)} edges in the window, {want} expected"
    periods = np.diff(edges) / tin
    bad = [p for p in periods if abs(p - n) > TOL]
    if bad:
        return False, f"periods of {', '.join(f'{p:.2f}' for p in bad[:4])} input periods against {n}"
    if len(periods) < want - 2:
        return False, f"{len(periods)} periods, {want - 2} at least expected"
    return True, f"{len(periods)} periods of {n}"


def read_run(path):
    """time and F = f0p - f0n from a wrdata file of three vectors."""
    if not os.path.exists(path):
        raise PostError(f"{path}: missing (the deck did not write this run)")
    try:
        data = np.loadtxt(path)
    except ValueError as e:
        raise PostError(f"{path}: garbled ({e})")
    if data.ndim != 2 or data.shape[1] < 6 or data.shape[0] < 100:
        raise PostError(f"{path}: {data.shape} is not six columns of a run")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise PostError(f"{path}: time does not increase")
    return t, data[:, 1] - data[:, 3]


def fmax(results):
    """results: {freq: passed}. Highest frequency of FREQS up to which every step passed, and
    the count of those steps; 0 when the lowest failed."""
    best = 0.0
    count = 0
    for f in FREQS:
        if f not in results:
            raise PostError(f"no result at {f / 1e9:.2f} GHz")
        if not results[f]:
            break
        best = f
        count += 1
    return best, count


def fname(f, n):
    return f"fmax_{f / 1e9:.1f}e9_{n}.txt"


def main(folder):
    results = {}
    for f in FREQS:
        ok_all = True
        for n in MODULI:
            t, diff = read_run(os.path.join(folder, fname(f, n)))
            ok, msg = judge(t, diff, f, n)
            print(f"# {f / 1e9:.2f} GHz, divide by {n}: {'clean' if ok else 'FAILED'} ({msg})")
            ok_all = ok_all and ok
        results[f] = ok_all
    best, count = fmax(results)
    if count == len(FREQS):
        print(f"# every step passed: {best / 1e9:.2f} GHz is the list's top, a lower bound")
    print(f"fmax_ghz = {best / 1e9:.3f}")
    print(f"steps_passed = {count}")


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
