"""Divider under mismatch (design review R-7): the command bench `divmm`, one sample a run.

signoff runs it once for each sample at the typical corner; the corner's header
($SIGNOFF_HEADER) turns the kit's mismatch on and sets the sample's seed, and no deck here sets a
seed of its own. Each sample drives the MMD through the same tank as the divider part of the
blocks bench (parts/div.py: Norton tank at the VCO's smallest swing, its Rp and common mode, the
output buffer on the same nodes) at 1.05 x the VCO's top, and runs the case that mismatch can
break there:
  static   moduli 16, 31, 17 and 30, p held (every p bit at 0 and at 1, each change flipping
           every bit; the odd moduli make cml23 swallow, which the small swing makes hardest)
  mash     the MASH 1-1 sequence of ratios 22..25, p changed 0.4 ns after each rising edge of div
Prints div_errors (wrong or missing periods, both checks), each check's count and errors,
div_mash_dev_ps, the swing reached and the input frequency.

The tank comes from a table, tests/cases/divmm_tank.txt (fin_ghz, swing_v, cm_v, rp_ohm), which
the blocks bench's div part writes at tt (div/divmm_tank.txt in its run folder) and the project
commits; its first line names the run that wrote it. Benches share no results, so this bench
cannot read the VCO part's figures of the same run; measuring them in each sample would add the
VCO's decks (about a minute each with its real loads) to a sample of about 1.3 deck-minutes, and would
fold the VCO's own mismatch into a run that judges the divider. A table that is missing or lacks
a figure stops the bench.
"""
import os
import re

from parts import div
from spice import BenchError, show

TABLE = "tests/cases/divmm_tank.txt"
NEED = ("fin_ghz", "swing_v", "cm_v", "rp_ohm")
GROUPS = [[16, 31, 17, 30]]


def read_table(ctx):
    path = os.path.join(ctx.root, TABLE)
    if not os.path.exists(path):
        raise BenchError(f"{TABLE} is missing: the blocks bench's div part writes it at tt")
    with open(path) as f:
        lines = f.read().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise BenchError(f"{TABLE}: its first line does not name the run that wrote it")
    vals = {}
    for l in lines[1:]:
        if not l.strip():
            continue
        m = re.match(r"^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$", l)
        if not m:
            raise BenchError(f"{TABLE}: line not understood: {l!r}")
        vals[m.group(1)] = float(m.group(2))
    missing = [k for k in NEED if k not in vals]
    if missing:
        raise BenchError(f"{TABLE} gives no {', '.join(missing)}")
    return lines[0], vals


def measure(ctx, prev):
    head, t = read_table(ctx)
    print(f"divmm: tank from {TABLE}: {head[1:].strip()}", flush=True)
    tank = {"amp": t["swing_v"], "cm": t["cm_v"], "rp": t["rp_ohm"]}
    fin = t["fin_ghz"] * 1e9
    phase, first = div.queue_first(ctx, fin, tank, "mm", GROUPS, div.REPS_TOP, False)
    tied = div.queue_tied(ctx, fin, tank, "mm", phase, [("mash", div.MASH_SEQ, div.T_MASH)])
    r = div.judge(ctx, first + tied, phase)
    sw = div.check_swing("mm", r["swing"], tank["amp"])
    errors = r["static_err"] + r["mash_err"]
    show("div_static_periods", r["static_n"])
    show("div_static_errors", r["static_err"])
    show("div_static_min_periods", r["static_min_n"])
    show("div_mash_periods", r["mash_n"])
    show("div_mash_errors", r["mash_err"])
    show("div_mash_dev_ps", r["mash_dev"] * 1e12)
    show("div_swing_min_v", sw[0])
    show("div_fin_ghz", fin / 1e9)
    show("div_errors", errors)
    return {"div_errors": errors}
