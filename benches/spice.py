"""Shared runner for the lavssc benches.

Every bench part writes plain ngspice decks into its own folder under $SIGNOFF_DIR, around
$SIGNOFF_HEADER (models, corner, .param vdd and coil_q) and $SIGNOFF_NETLIST (the leaf cells).
A deck prints its figures as 'name = number' (meas, print or echo). Any ngspice error, any
failed measure, or a figure that the deck does not print stops the bench with a message and
a non-zero exit: a figure is never made up.
"""
import atexit
import heapq
import itertools
import os
import random
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import Future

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
        # ngspice runs in parallel, one thread each; LAVSSC_JOBS bounds how many at once for the
        # whole bench (default 2: signoff runs both benches at three corners side by side).
        self.jobs = max(1, int(env.get("LAVSSC_JOBS", "2")))
        # ... and the machine's bound: beyond its first min_jobs decks, a bench starts another
        # only while fewer than LAVSSC_MACHINE_RUNS ngspice run on the machine (see _Pool)
        self.min_jobs = max(1, min(self.jobs, int(env.get("LAVSSC_MIN_JOBS", "1"))))
        self.machine_runs = max(1, int(env.get("LAVSSC_MACHINE_RUNS", str(MACHINE_RUNS))))
        self.root = ROOT

    def path(self, *parts):
        p = os.path.join(self.dir, *parts)
        os.makedirs(os.path.dirname(p), exist_ok=True)
        return p


NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# the number must end where the figure does: not followed by a letter, digit, '_' or '.'
# ("x = 3.3V" or "x = 1.2.3" is no figure; a word boundary read them as 3 and 1.2)
LINE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUM})(?![\w.])")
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
    # optran: where Newton, gmin and source stepping all fail, ngspice falls back to a transient
    # operating point, by default 10 us at 100 ns steps, which took 20 minutes to over an hour a
    # deck wherever the divider was in it at ff_n40C_1v89 (cml23's latches at balance behind their
    # coupling capacitors; CI run 19); 10 ns at 10 ps steps gave the same figures in 52 s on
    # the one deck compared (failure note "loop: the ff operating point fell back to a 10 us transient"). Decks
    # whose DC methods converge never reach it.
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\noption noinit\n"
                "optran 1 1 1 10p 10n 0\n")
    log = os.path.join(folder, f"{name}.log")
    t0 = time.monotonic()
    rc, stdout, stderr, user, system = run_ngspice(folder, f"{name}.sp", timeout)
    record_cpu(ctx, "deck", name, user, system, time.monotonic() - t0)
    if rc is None:
        raise BenchError(f"{name}: ngspice ran past {timeout} s")
    out = stdout + "\n" + stderr
    with open(log, "w") as f:
        f.write(out)
    bad = [l for l in out.splitlines() if ERRORS.search(l) and "warning" not in l.lower()]
    if rc != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {rc}): "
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


def run_ngspice(folder, deck, timeout):
    """`ngspice -b deck` in folder: (exit status, stdout, stderr, user s, system s). The CPU is
    the kernel's accounting of that one process (os.wait4), whatever else runs beside it; the exit
    status is None when it ran past timeout (s of wall time) and was killed."""
    p = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE,
                         stderr=subprocess.PIPE, text=True)
    outs = {}

    def read(key, stream):
        outs[key] = stream.read()

    readers = [threading.Thread(target=read, args=(k, s), daemon=True)
               for k, s in (("out", p.stdout), ("err", p.stderr))]
    for t in readers:
        t.start()
    lock, state = threading.Lock(), {"reaped": False, "killed": False}

    def kill():
        with lock:
            if not state["reaped"]:
                state["killed"] = True
                os.kill(p.pid, 9)

    timer = threading.Timer(timeout, kill)
    timer.daemon = True
    timer.start()
    # wait for the exit without reaping (the pid stays ngspice's, so that kill() can't hit
    # another process), then reap it with its resource usage
    os.waitid(os.P_PID, p.pid, os.WEXITED | os.WNOWAIT)
    with lock:
        state["reaped"] = True
        _, status, ru = os.wait4(p.pid, 0)
    timer.cancel()
    p.returncode = os.waitstatus_to_exitcode(status)   # reaped here: Popen must not wait again
    for t in readers:
        t.join()
    rc = None if state["killed"] else p.returncode
    return rc, outs.get("out", ""), outs.get("err", ""), ru.ru_utime, ru.ru_stime


# Each bench run's CPU, for the bench run-time record (benches/cpu_table.py reads it): one line
# for each ngspice deck as it ends, and the bench's whole process at its end (benches/bench.py),
# tab-separated: kind (deck or bench), name, part, user s, system s, wall s.
CPU_LOG = "cpu.log"
_CPU_LOCK = threading.Lock()


def record_cpu(ctx, kind, name, user, system, wall, part=None):
    if part is None:
        part = getattr(_RANK, "part", "")
    line = f"{kind}\t{name}\t{part}\t{user:.2f}\t{system:.2f}\t{wall:.2f}\n"
    with _CPU_LOCK:
        with open(os.path.join(ctx.dir, CPU_LOG), "a") as f:
            f.write(line)


TRAN = re.compile(r"(?im)^[ \t]*\.?tran[ \t]+(\S+)[ \t]+(\S+)(?:[ \t]+\S+(?:[ \t]+(\S+))?)?")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _num(x):
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$", x)
    if not m:
        return None
    v, u = float(m.group(1)), m.group(2).lower()
    return v * SUFFIX.get(u[:1], 1.0) if u and not u.startswith("meg") else v * (1e6 if u else 1.0)


def deck_cost(body):
    """A deck's expected length, for the order in which decks start: the time points its
    transients need at the largest step (tstop / min(tstep, tmax)), summed; 1 if none."""
    cost = 0.0
    for m in TRAN.finditer(body):
        step, stop, tmax = _num(m.group(1)), _num(m.group(2)), m.group(3) and _num(m.group(3))
        if step and stop:
            cost += stop / min(step, tmax or step)
    return cost or 1.0


# ngspice runs on the whole machine beyond which a bench's further deck waits: signoff runs eight
# benches at a time, each with its own pool, and with no bound across them the spec check's first
# minutes held 23 ngspice on the 8 cores (CI run 16), every deck a quarter slower than on a quiet
# machine (bench run-time record, "Where CI's time goes"); a bench that runs alone at the end
# (the fault check's last blocks rerun) may still take all of its own jobs.
MACHINE_RUNS = 10
ROOM_POLL_S = 1.0   # a waiting deck looks again after 0.5 to 1.5 of this (s), at a spread that is
                    # its bench's own (seeded by the process id), so that the benches' looks do
                    # not fall together; a bench starts at most one deck beyond its min_jobs
                    # every ROOM_POLL_S, so that the last one shows in /proc before the next look.
                    # Only when decks start depends on it, never what they compute.


def ngspice_running():
    """ngspice processes on the machine now (any bench's, any user's)."""
    n = 0
    for pid in os.listdir("/proc"):
        if pid.isdigit():
            try:
                with open(f"/proc/{pid}/comm") as f:
                    n += f.read().strip() == "ngspice"
            except OSError:
                pass
    return n


def room(own, min_jobs, machine_runs, count=ngspice_running):
    """May a bench that runs `own` decks start one more? Always below its min_jobs; above, only
    while the machine holds fewer than machine_runs ngspice."""
    return own < min_jobs or count() < machine_runs


class _Pool:
    """ctx.jobs worker threads for the whole bench, each running one ngspice at a time; the
    queued deck with the highest priority (by default its part's rank, then its deck_cost: the
    longest first) starts whenever a worker is free and the machine has room (room()), whichever
    part queued it."""

    def __init__(self, n, min_jobs=None, machine_runs=None, count=ngspice_running):
        self.heap, self.cv, self.seq = [], threading.Condition(), itertools.count()
        self.busy = 0
        self.running = 0
        self.min_jobs = n if min_jobs is None else min_jobs
        self.machine_runs = machine_runs or MACHINE_RUNS
        self.count = count
        self.last = -1e9
        self.rng = random.Random(os.getpid())
        for _ in range(n):
            threading.Thread(target=self._work, daemon=True).start()
        atexit.register(self.close)

    def _wait_room(self):
        while True:
            with self.cv:
                now = time.monotonic()
                # beyond its minimum, one start a poll apart (see ROOM_POLL_S)
                if room(self.running, self.min_jobs, self.machine_runs, self.count) and (
                        self.running < self.min_jobs or now - self.last >= ROOM_POLL_S):
                    self.running += 1
                    self.last = now
                    return
                wait = ROOM_POLL_S * (0.5 + self.rng.random())
            time.sleep(wait)

    def _work(self):
        while True:
            with self.cv:
                while not self.heap:
                    self.cv.wait()
                _, _, fut, fn, args = heapq.heappop(self.heap)
                self.busy += 1
            self._wait_room()
            try:
                if fut.set_running_or_notify_cancel():
                    try:
                        fut.set_result(fn(*args))
                    except BaseException as e:  # handed to whoever waits on the future
                        fut.set_exception(e)
            finally:
                with self.cv:
                    self.busy -= 1
                    self.running -= 1
                    self.cv.notify_all()

    def close(self):
        """At exit (a part failed, or the bench ended): no queued deck starts, and the running
        ones end before the bench does, so that no ngspice outlives it."""
        with self.cv:
            for _, _, fut, _, _ in self.heap:
                fut.cancel()
            self.heap.clear()
            while self.busy:
                self.cv.wait()

    def submit(self, prio, fn, *args):
        fut = Future()
        with self.cv:
            heapq.heappush(self.heap, (-prio, next(self.seq), fut, fn, args))
            self.cv.notify()
        return fut


_POOL = None
_POOL_LOCK = threading.Lock()
_RANK = threading.local()   # the calling part's rank (benches/bench.py, RANK) and name, per thread
RANK_STEP = 1e9             # above any deck_cost: a higher rank always starts first
_MEMO = {}        # (name, body, expect, includes) -> the future of that deck, once queued
LATER = -1e12     # priority offset of decks queued ahead of their part (prefetch)


def _pool(ctx):
    global _POOL
    with _POOL_LOCK:
        if _POOL is None:
            _POOL = _Pool(ctx.jobs, getattr(ctx, "min_jobs", ctx.jobs),
                          getattr(ctx, "machine_runs", MACHINE_RUNS))
        return _POOL


def set_rank(rank):
    """The rank of the decks that this thread queues from now on (benches/bench.py runs each part
    in a thread of its own and sets its part's rank): decks of a higher rank start first."""
    _RANK.rank = rank


def set_part(name):
    """The part whose decks this thread queues from now on: each deck's CPU line names it."""
    _RANK.part = name


def _as_part(part, fn):
    """fn run in a pool worker as the part that queued it (for record_cpu)."""
    def call(*args):
        _RANK.part = part
        return fn(*args)
    return call


def submit(ctx, job, prio=None):
    """Queue one (name, body, expect, includes) deck; returns a future of its figures. prio
    (default: the calling part's rank x RANK_STEP + deck_cost(body)) orders the queue: highest
    first. A deck already queued (the same name, text, expected figures and includes) is not run
    again: its future is returned."""
    name, body, expect = job[0], job[1], tuple(job[2])
    inc = tuple(job[3]) if len(job) > 3 else ()
    key = (name, body, expect, inc)
    with _POOL_LOCK:
        fut = _MEMO.get(key)
    if fut is None:
        if prio is None:
            prio = getattr(_RANK, "rank", 0) * RANK_STEP + deck_cost(body)
        fut = _pool(ctx).submit(prio, _as_part(getattr(_RANK, "part", ""), run_deck), ctx, *job)
        with _POOL_LOCK:
            _MEMO[key] = fut
    return fut


def prefetch(ctx, jobs):
    """Queue decks of a later part, which need nothing from the parts before it, behind every
    deck queued at the default priority: they fill the runs that the current part leaves idle,
    and the later part's run_many of the same decks finds them done or running."""
    for j in jobs:
        submit(ctx, j, prio=LATER + deck_cost(j[1]))


def run_many(ctx, jobs):
    """Run (name, body, expect, includes) decks in parallel, ctx.jobs at a time, one thread each,
    the longest first; the figures come back in the order of jobs."""
    futs = [submit(ctx, j) for j in jobs]
    return [f.result() for f in futs]


def read_raw_ascii(path):
    """Read an ngspice ascii raw or wrdata file written with 'wrdata': columns of numbers."""
    import numpy as np
    return np.loadtxt(path)


def show(name, value, fmt="{:.4g}"):
    """Print a figure for signoff: 'name = number'."""
    print(f"{name} = {fmt.format(value)}", flush=True)


# ---- pump bench: the PFD driving the real pump ----

def pfd_pump_loads(wire="20f", clk="25f"):
    """Wire loads of a deck where the pfd drives the real pump: `wire` on each of up, upb, dn and
    dnb (the pfd's outputs into the pump's switch drivers), and `clk` on refd, divd, upl and dnl (a
    flop's pin with its wire, the lock detector's inputs). Used by the pump and cal parts."""
    lines = ["* wire loads on up/upb/dn/dnb"]
    lines += [f"Cw{k} {n} 0 {wire}" for k, n in enumerate(("up", "upb", "dn", "dnb"), 1)]
    lines += ["* lock detector inputs: a flop's pin and its wire",
              f"Crd refd 0 {clk}", f"Cdd divd 0 {clk}", f"Cul upl 0 {clk}", f"Cdl dnl 0 {clk}"]
    return "\n".join(lines)
