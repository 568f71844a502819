#!/usr/bin/env python3
"""lavssc corner crossings: the rows' verdicts of each crossing run, as a markdown table.

Reads build/crossings/BENCH.CORNER.log (what `signoff sim` printed: its 'row NAME, met|missed
... at CORNER' lines) and times.txt (crossings/run.sh's record of each run's exit and wall time).
The verdicts are signoff's own; this only lays them side by side. A run with no row lines, or
whose log is missing, is printed as such and makes the exit non-zero, except the crossings' own
blocks_each and blocks_novco, whose figures no row judges (docs: the bench run-time record).
"""
import os
import re
import sys

ROW = re.compile(r"^row (\w+), (.+?) on the (\w+): (.*) at (\S+)$")


def main(out):
    times = {}
    path = os.path.join(out, "times.txt")
    if not os.path.exists(path):
        print(f"table: no {path}", file=sys.stderr)
        return 1
    for line in open(path):
        f = line.split()
        kv = dict(x.split("=", 1) for x in f[2:])
        times[(f[0], f[1])] = kv    # the last run of each bench and crossing
    bad = 0
    print("| bench | crossing | exit | wall min | rows missed | rows met |")
    print("|---|---|---|---|---|---|")
    for (bench, corner), kv in times.items():
        log = os.path.join(out, f"{bench}.{corner}.log")
        rows = []
        if os.path.exists(log):
            rows = [m.groups() for m in map(ROW.match, open(log).read().splitlines()) if m]
        if not rows and not bench.startswith("blocks_"):
            bad = 1
        missed = [f"{r[0]} {r[3]}" for r in rows if r[1] != "met"]
        stop = re.search(r"exited with \d+: (bench error: [^;(]*)", open(log).read()) if os.path.exists(log) else None
        if stop:
            missed.insert(0, f"stopped: {stop.group(1).strip()}")
        met = [r[0] for r in rows if r[1] == "met"]
        print(f"| {bench} | {corner} | {kv['rc']} | {int(kv['wall_s']) / 60:.1f} | "
              f"{'; '.join(missed) or ('none' if rows else 'no row judges this bench' if bench.startswith('blocks_') else 'no row printed')} | {', '.join(met)} |")
    return bad


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/crossings"))
