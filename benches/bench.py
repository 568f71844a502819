#!/usr/bin/env python3
"""lavssc bench script: the command benches `blocks`, `loop` and `pump` of signoff/lavssc.toml.

    python3 benches/bench.py blocks     VCO bands, divider, bias, cal hold, band drift at $SIGNOFF_CORNER
    python3 benches/bench.py loop       re-measures the VCO's tuning table, then the whole transistor loop
    python3 benches/bench.py pump       the PFD and the pump: currents, reset, dump hold, linearity
    python3 benches/bench.py divmm      the divider under mismatch, one sample (tank from tests/cases)
    python3 benches/bench.py part NAME  one part alone, while designing (benches/dev.sh)
    python3 benches/bench.py each NAME...  the parts in order, a failed one not stopping the
                                        later ones (the corner crossings: crossings/run.sh)
    python3 benches/logic.py            the logic bench (its own script: no corners, no ngspice)

Each part lives in benches/parts/NAME.py with measure(ctx, prev) -> dict, printing its figures;
NAME:FUNC runs another function of the same form (vco:measure_loop, the sweeps and the mid-band deck).
"""
import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice import BenchError, Ctx, fail  # noqa: E402

BLOCKS = ["vco", "buf", "div", "bias", "margin", "cal", "drift", "model"]
LOOP = ["vco:measure_loop", "loop"]
PUMP = ["pump"]
DIVMM = ["divmm"]


def run(parts, keep_going=False):
    """Run the parts in order; the first that fails stops the bench. keep_going: a failed part is
    reported and the later ones still run (each part that needs a failed one's figures stops on
    their absence), and the bench exits non-zero at the end; a failed vco part still stops it,
    since every later part but bias and cal takes its figures (margin would fall back to its
    defaults)."""
    ctx = Ctx()
    prev = {}
    failed = []
    for part in parts:
        name, _, func = part.partition(":")
        mod = importlib.import_module(f"parts.{name}")
        try:
            prev[name] = getattr(mod, func or "measure")(ctx, prev)
        except BenchError as e:
            if not keep_going or name == "vco":
                fail(f"{name} at {ctx.corner}: {e}")
            print(f"bench error: {name} at {ctx.corner}: {e}", file=sys.stderr, flush=True)
            failed.append(name)
    if failed:
        fail(f"parts that failed at {ctx.corner}: {', '.join(failed)}")


# Benches off CI's critical path run at a lower priority, so that the loop bench, the longest,
# keeps the cores while signoff runs every bench of every corner side by side (bench run-time
# record, CI run 6: sixteen ngspice on 8 cores for its first 35 minutes). Their results do not
# depend on it. The pump bench is short and runs at the loop's priority: niced beside the blocks
# bench's twelve runs it got so little of the machine that its tt run reached its 30-minute
# time-out with its linearity decks unfinished (CI run 11, stopped).
NICE = {"blocks": 10, "divmm": 10}
# ngspice runs at once within one bench (one thread each; LAVSSC_JOBS overrides, default 2). The
# blocks bench takes four: niced, it gets little of the machine while the loop benches run, and
# then, with the loop benches done and again when a fault reruns it at all three corners, twelve
# runs keep the 8 cores busy where six left two idle (CI run 10: the blocks benches ran alone
# for their last 13 minutes).
JOBS = {"blocks": 4}


def main(argv):
    if len(argv) >= 2 and argv[1] in NICE:
        os.nice(NICE[argv[1]])
    if len(argv) >= 2 and argv[1] in JOBS:
        os.environ.setdefault("LAVSSC_JOBS", str(JOBS[argv[1]]))
    if len(argv) >= 2 and argv[1] == "blocks":
        run(BLOCKS)
    elif len(argv) >= 2 and argv[1] == "loop":
        run(LOOP)
    elif len(argv) >= 2 and argv[1] == "pump":
        run(PUMP)
    elif len(argv) >= 2 and argv[1] == "divmm":
        run(DIVMM)
    elif len(argv) >= 3 and argv[1] == "part":
        run(argv[2:])
    elif len(argv) >= 3 and argv[1] == "each":
        run(argv[2:], keep_going=True)
    else:
        fail(__doc__)


if __name__ == "__main__":
    main(sys.argv)
