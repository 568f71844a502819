#!/usr/bin/env python3
"""Twin comparison plot: two settling runs of the loop bench at one corner, side by side.

    python3 benches/plot_twins.py OLD_SETTLE_DIR NEW_SETTLE_DIR OUT.png "TITLE"

Each folder is a settling run's settle/ (its settle.sp, settle.log and settle.txt): the phase
error at the PFD's inputs per reference cycle, from the first comparison, and the deck's own
charge per cycle (its settle_cycle_q lines), for the waveform twins and the phase-domain twins
(R-21). Writes docs/plots/twins_CORNER.png.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import loop  # noqa: E402


def cycles(folder):
    deck = open(os.path.join(folder, "settle.sp")).read()
    m = re.search(r"let tn = (\S+)", deck)
    t_first = float(m.group(1)) - 0.5 / loop.F_REF
    log = os.path.join(folder, "settle.log")
    n = sum(1 for l in open(log) if l.startswith("settle_cycle_q"))
    q = loop.deck_charges(log, n)
    d = loop.load(os.path.join(folder, "settle.txt"))
    vdd = float(np.max(d["div"]))      # div swings rail to rail: the deck's supply
    _, _, r, _, pe = loop.settle_cycles(d["time"], d, vdd, t_first, 1 / loop.F_REF, n)
    return np.arange(1, n + 1), pe, q


def main(old, new, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2, a3) = plt.subplots(3, 1, figsize=(6, 6), dpi=100, sharex=True)
    runs = [(old, "waveform twins (10 steps a VCO period)"), (new, "phase-domain twins (200 ps)")]
    ks = []
    for folder, lab in runs:
        k, pe, q = cycles(folder)
        ks.append((k, pe))
        a1.plot(k, pe * 1e12, lw=0.8, label=lab)
        a2.plot(k, q * 1e15, lw=0.6, label=lab)
    n = min(len(ks[0][0]), len(ks[1][0]))
    a3.plot(ks[0][0][:n], (ks[1][1][:n] - ks[0][1][:n]) * 1e12, lw=0.7, color="C2")
    a1.set_ylabel("phase error (ps)")
    a1.legend(fontsize=7)
    a1.set_title(title, fontsize=9)
    a2.set_ylabel("charge a cycle (fC)")
    a2.set_ylim(-4, 4)
    for y in (-loop.SETTLE_Q_FC, loop.SETTLE_Q_FC):
        a2.axhline(y, color="C3", lw=0.5, ls="--")
    a3.set_ylabel("phase-domain less\nwaveform (ps)")
    a3.set_xlabel("reference cycle from the first comparison")
    for a in (a1, a2, a3):
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:])
