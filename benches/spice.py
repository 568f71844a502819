"""Shared runner for the lavssc benches.

Every bench part writes plain ngspice decks into its own folder under $SIGNOFF_DIR, around
$SIGNOFF_HEADER (models, corner, .param vdd and coil_q) and $SIGNOFF_NETLIST (the leaf cells).
A deck prints its figures as 'name = number' (meas, print or echo). Any ngspice error, any
failed measure, or a figure that the deck does not print stops the bench with a message and
a non-zero exit: a figure is never made up.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class BenchError(RuntimeError):
    """A simulation failed or a measurement found nothing."""


def fail(msg):
    print(f"bench error: {msg}", file=sys.stderr, flush=True)
    sys.exit(1)


class Ctx:
    """What a bench part needs to know about the corner it runs at."""

    def __init__(self):
        env = os.environ
        try:
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
            self.dir = env["SIGNOFF_DIR"]
            self.corner = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.coil_q = float(env["SIGNOFF_COIL_Q"])
        except KeyError as e:
            fail(f"{e.args[0]} is not set: run the bench through signoff, or benches/dev.sh")
        self.process = env.get("SIGNOFF_PROCESS", "")
        # ngspice runs in parallel, one thread each; LAVSSC_JOBS bounds how many at once (default 2:
        # signoff runs both benches at three corners side by side).
        self.jobs = max(1, int(env.get("LAVSSC_JOBS", "2")))
        self.root = ROOT

    def path(self, *parts):
        p = os.path.join(self.dir, *parts)
        os.makedirs(os.path.dirname(p), exist_ok=True)
        return p


NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUM})\b")
ERRORS = re.compile(r"(?i)(^error|\berror:|measure.*failed|failed|singular matrix|"
                    r"timestep too small|could not find|unknown subckt|too few parameters|"
                    r"no such|can't find|cannot find|unable to)")


def deck_text(ctx, title, body, extra_includes=()):
    """A deck: title line, the corner's header, the cells, extra levels, then the body."""
    inc = [f".include {ctx.header}", f".include {ctx.netlist}"]
    inc += [f".include {os.path.join(ROOT, p) if not os.path.isabs(p) else p}" for p in extra_includes]
    return "\n".join([f"* {title}", *inc, body, ".end", ""])


def run_deck(ctx, name, body, expect, extra_includes=(), timeout=3600):
    """Write DIR/name/name.sp, run ngspice in DIR/name, and return the figures in expect.

    expect: the names the deck must print; a missing one is an error.
    """
    folder = os.path.join(ctx.dir, name)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as f:
        f.write(deck_text(ctx, f"lavssc {name} at {ctx.corner}", body, extra_includes))
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\noption noinit\n")
    log = os.path.join(folder, f"{name}.log")
    try:
        r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {timeout} s")
    out = r.stdout + "\n" + r.stderr
    with open(log, "w") as f:
        f.write(out)
    bad = [l for l in out.splitlines() if ERRORS.search(l) and "warning" not in l.lower()]
    if r.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {r.returncode}): "
                         + "; ".join(bad[:5]) + f" (log {log})")
    figs = {}
    for l in out.splitlines():
        m = LINE.match(l)
        if m:
            figs[m.group(1).lower()] = float(m.group(2))
    missing = [e for e in expect if e.lower() not in figs]
    if missing:
        raise BenchError(f"{name}: the deck printed no value for {', '.join(missing)} (log {log})")
    return figs


def run_many(ctx, jobs):
    """Run (name, body, expect, includes) decks in parallel, ctx.jobs at a time, one thread each."""
    with ThreadPoolExecutor(max_workers=ctx.jobs) as ex:
        futs = [ex.submit(run_deck, ctx, *j) for j in jobs]
        return [f.result() for f in futs]


def read_raw_ascii(path):
    """Read an ngspice ascii raw or wrdata file written with 'wrdata': columns of numbers."""
    import numpy as np
    return np.loadtxt(path)


def show(name, value, fmt="{:.4g}"):
    """Print a figure for signoff: 'name = number'."""
    print(f"{name} = {fmt.format(value)}", flush=True)
