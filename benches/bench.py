#!/usr/bin/env python3
"""lavssc bench script: the command benches `hold`, `pump`, `pfd`, `divmm` and `bufmm` of signoff/lavssc.toml, and `blocks`, `loop` and `spur` of long/lavssc-long.toml.

    python3 benches/bench.py blocks     VCO bands, buffer, divider, bias, margins, cal's forcing impedance,
                                        the model and the noise budget at $SIGNOFF_CORNER
    python3 benches/bench.py hold       vcp held in band search (cal = 1) and the band frozen over temperature
    python3 benches/bench.py loop       re-measures the VCO's tuning table, then the whole transistor loop
    python3 benches/bench.py pump       the pump: currents, dump hold, linearity (PFD and pump into the filter)
    python3 benches/bench.py pfd        the PFD on the real paths: reset overlap, refd/divd, the lock detector's taps
    python3 benches/bench.py divmm      the divider under mismatch, one sample (tank from tests/cases)
    python3 benches/bench.py bufmm      the output buffer under mismatch, one sample (R-18)
    python3 benches/bench.py spur       the reference spur: the pump in lock, Kvco at the locked band
    python3 benches/bench.py part NAME  one part alone, while designing (benches/dev.sh)
    python3 benches/bench.py each NAME...  the parts, a failed one not stopping the others
                                        (the corner crossings: crossings/run.sh)
    python3 benches/logic.py            the logic bench (its own script: no corners, no ngspice)

Each part lives in benches/parts/NAME.py with measure(ctx, prev) -> dict, printing its figures;
NAME:FUNC runs another function of the same form (vco:measure_loop, the sweeps and the mid-band deck).
"""
import atexit
import importlib
import os
import resource
import sys
import threading
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
from spice import BenchError, Ctx, fail  # noqa: E402

BLOCKS = ["vco", "buf", "div", "bias", "margin", "cal:measure_rout", "model", "noise"]
# The band search's vcp hold (cal = 1) and the band drift over temperature need nothing from the
# VCO part and feed no model figure: a bench of their own, so that a fault that reruns the blocks
# bench at every corner for a model row (pump_mirror_slip, loop_bw) does not rerun them too
HOLD = ["cal:measure_hold", "drift"]
LOOP = ["vco:measure_loop", "loop"]
PUMP = ["pump"]
PFD = ["pump:measure_pfd"]
DIVMM = ["divmm"]
BUFMM = ["buf:measure_mm"]
SPUR = ["spur"]     # measures its own locked band and Kvco (benches share no results)

# What a part reads from the parts before it (its prev): a part listed here starts as soon as
# those parts have ended, beside the others, so that the bench's runs never wait on a part that
# it does not need (CI run 13: the blocks bench's parts one after the other left runs idle in the
# VCO part's last deck, between the buffer's two rounds, in the drift's search rounds and under
# the model's runs). A part not listed waits for every part before it (the loop, pump and divmm
# benches run in order, as before). margin reads the VCO's common mode and swing, and without the
# vco part would print its defaults: it must wait for it.
NEEDS = {"vco": (), "buf": ("vco",), "div": ("vco",), "bias": (), "margin": ("vco",),
         "cal": (), "drift": (), "model": ("vco", "cal"), "noise": ("vco", "model")}
# The queue's order between parts (spice.submit: rank first, then the longest deck): the VCO's
# decks first, since every part but bias, cal and drift waits on them; then the cal part and the
# model's decks, on which the model's runs wait (two minutes of Verilator, no ngspice: they
# should overlap the last decks, not follow them), and the margin part's, whose length its
# transient does not show (at ff its c2c deck of 12 ns spent 100 s in ngspice's operating-point
# fallbacks, gmin and source stepping, and, queued last as the shortest, ran alone at the end of
# the bench: design run at 070f186); then the rest, longest first.
RANK = {"vco": 3, "cal": 2, "model": 2, "margin": 2, "buf": 1, "div": 1, "bias": 1, "drift": 1}
# the noise part (after the model: it takes the locked band and vctrl) starts last and its
# transient is the longest of what is left then: first in the queue
RANK["noise"] = 3
# Parts with decks that need less than the part itself: once the parts named here have ended, the
# part's early(ctx, prev) queues those decks (at the part's rank) while the part waits for the
# rest of NEEDS. The noise part's ISF transient (the blocks bench's longest deck) needs only the
# VCO part's preset: it runs beside the model's part, not after it, and is no longer the last
# link of the bench's chain (when the fault check reruns the blocks bench alone at its end).
EARLY = {"noise": ("vco",)}


class _PartOut:
    """sys.stdout while parts run side by side: each part's lines go to a buffer of its own, and
    the buffers are written out in the parts' order, so the bench prints the same lines in the
    same order as when its parts ran one after the other."""

    def __init__(self, real):
        self.real = real
        self.local = threading.local()

    def write(self, s):
        buf = getattr(self.local, "buf", None)
        if buf is None:
            return self.real.write(s)
        buf.append(s)
        return len(s)

    def flush(self):
        if getattr(self.local, "buf", None) is None:
            self.real.flush()


def run(parts, keep_going=False):
    """Run the parts (side by side where NEEDS allows); the first that fails stops the bench.
    keep_going (`bench.py each`, the corner crossings): a failed part is reported and the others
    still run (a part that needs a failed one's figures is reported as not run), and the bench
    exits non-zero at the end; a failed vco part still stops it, since every later part but bias,
    cal and drift takes its figures (margin would fall back to its defaults)."""
    ctx = Ctx()
    failed = []
    prev = {}
    names = [p.partition(":")[0] for p in parts]
    done = {n: threading.Event() for n in names}
    result = {}                       # name -> ("ok", value) | ("error", exception) | ("skipped", dep)
    out = _PartOut(sys.stdout)
    sys.stdout = out

    def work(k, part):
        name, _, func = part.partition(":")
        out.local.buf = bufs[name]
        spice.set_rank(RANK.get(name, 0))
        spice.set_part(name)
        needs = NEEDS.get(name)
        if needs is None:
            needs = names[:k]         # not listed: after every part before it
        needs = [n for n in needs if n in done and n != name]
        try:
            mod = importlib.import_module(f"parts.{name}")
            first = [n for n in EARLY.get(name, ()) if n in done and n != name]
            if first and hasattr(mod, "early"):
                for n in first:
                    done[n].wait()
                if all(result[n][0] == "ok" for n in first):
                    mod.early(ctx, {n: result[n][1] for n in first})
            for n in needs:
                done[n].wait()
                if result[n][0] != "ok":
                    result[name] = ("skipped", n)
                    return
            mine = {n: result[n][1] for n in needs}
            result[name] = ("ok", getattr(mod, func or "measure")(ctx, mine))
        except BaseException as e:    # handed to the main thread, which reports it in order
            result[name] = ("error", e)
        finally:
            done[name].set()

    bufs = {n: [] for n in names}
    for name in names:                # imported here, one after the other, before any part runs
        importlib.import_module(f"parts.{name}")
    for k, part in enumerate(parts):
        threading.Thread(target=work, args=(k, part), daemon=True).start()
    for name in names:
        done[name].wait()
        out.real.write("".join(bufs[name]))
        out.real.flush()
        state, val = result[name]
        if state == "error" and keep_going and name != "vco" and isinstance(val, BenchError):
            print(f"bench error: {name} at {ctx.corner}: {val}", file=sys.stderr, flush=True)
            failed.append(name)
        elif state == "error":
            sys.stdout = out.real
            if isinstance(val, BenchError):
                fail(f"{name} at {ctx.corner}: {val}")
            raise val
        elif state == "skipped":
            print(f"bench error: {name} at {ctx.corner}: not run, {val} failed", file=sys.stderr,
                  flush=True)
            failed.append(name)
        if state == "ok":
            prev[name] = val
    sys.stdout = out.real
    if failed:
        fail(f"parts that failed at {ctx.corner}: {', '.join(failed)}")
    return prev


# Benches off CI's critical path run at a lower priority, so that the loop bench, the longest,
# keeps the cores while signoff runs every bench of every corner side by side (bench run-time
# record, CI run 6: sixteen ngspice on 8 cores for its first 35 minutes). Their results do not
# depend on it. The pump bench is short and runs at the loop's priority: niced beside the blocks
# bench's twelve runs it got so little of the machine that its tt run reached its 30-minute
# time-out with its linearity decks unfinished (CI run 11, stopped).
NICE = {"blocks": 10, "divmm": 10, "bufmm": 10, "hold": 10}
# ngspice runs at once within one bench (one thread each; LAVSSC_JOBS overrides, default 2), and
# the first of them that start whatever the machine holds (LAVSSC_MIN_JOBS, default 1): beyond
# those, a bench starts a deck only while fewer than spice.MACHINE_RUNS ngspice run on the
# machine (spice.room). The blocks bench takes up to eight: in the fault check, which runs each
# fault's corners two at a time, its third rerun under pump_mirror_slip runs alone at the end
# (CI run 16: 7.6 minutes at six, the rest of the machine idle), while in the spec check the
# machine's bound keeps it from crowding the others (CI run 16: 23 ngspice on the 8 cores in the
# spec check's first minutes, every deck about a quarter slower than on a quiet machine; bench
# run-time record, "Where CI's time goes"). The loop bench runs its VCO part, the first link of
# its chain, at three whatever the machine holds; its settling run and ten cycles then hold two
# beside it. The pump bench keeps its two (niced and crowded it once ran into its time-out).
JOBS = {"blocks": 8, "loop": 3, "hold": 4}
MIN_JOBS = {"loop": 3, "pump": 2}


def record_bench_cpu(ctx, name, t0):
    """At the bench's exit (passed or failed): its whole CPU, the script's own and that of every
    process it ran and waited for (ngspice, the model's Verilator builds and runs), into
    $SIGNOFF_DIR/cpu.log beside each deck's line (spice.record_cpu)."""
    me, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.record_cpu(ctx, "bench", name, me.ru_utime + kids.ru_utime, me.ru_stime + kids.ru_stime,
                     time.monotonic() - t0, part="")


def main(argv):
    if len(argv) >= 2 and os.environ.get("SIGNOFF_DIR"):
        # registered before any deck's pool (spice._Pool registers its close at its first deck),
        # so it runs after the pool has let its running decks end
        atexit.register(record_bench_cpu, Ctx(), " ".join(argv[1:]), time.monotonic())
    if len(argv) >= 2 and argv[1] in NICE:
        os.nice(NICE[argv[1]])
    if len(argv) >= 2 and argv[1] in JOBS:
        os.environ.setdefault("LAVSSC_JOBS", str(JOBS[argv[1]]))
    if len(argv) >= 2 and argv[1] in MIN_JOBS:
        os.environ.setdefault("LAVSSC_MIN_JOBS", str(MIN_JOBS[argv[1]]))
    if len(argv) >= 2 and argv[1] == "blocks":
        run(BLOCKS)
    elif len(argv) >= 2 and argv[1] == "hold":
        run(HOLD)
    elif len(argv) >= 2 and argv[1] == "loop":
        run(LOOP)
    elif len(argv) >= 2 and argv[1] == "pump":
        run(PUMP)
    elif len(argv) >= 2 and argv[1] == "pfd":
        run(PFD)
    elif len(argv) >= 2 and argv[1] == "divmm":
        run(DIVMM)
    elif len(argv) >= 2 and argv[1] == "bufmm":
        run(BUFMM)
    elif len(argv) >= 2 and argv[1] == "spur":
        run(SPUR)
    elif len(argv) >= 3 and argv[1] == "part":
        run(argv[2:])
    elif len(argv) >= 3 and argv[1] == "each":
        run(argv[2:], keep_going=True)
    else:
        fail(__doc__)


if __name__ == "__main__":
    main(sys.argv)
