#!/usr/bin/env python3
"""Loop bench case recorder: the cycles that a loop bench run printed, as a case file.

    python3 tests/cases/loop/record.py LOG KIND OUT "RUN"

LOG: the run's printed lines (a signoff run folder's command.log, or the output of a scratch run
of benches/parts/loop.py's settle or cycles); KIND: cycles (the ten transistor cycles' lines
'loop: cycle K: phase error E ps (...), pump charge Q fC (...), ...') or settle (the settling
run's 'loop: settle cycle K: phase error E ps, pump charge Q fC ...', the last 40 cycles it
prints); RUN: the words that name the run (command, corner, commit), written into the case's
head. Writes one line a cycle: K, E in ps, Q in fC.
"""
import re
import sys

PATTERN = {
    "cycles": re.compile(r"^loop: cycle (\d+): phase error ([-+]?\d+\.\d+) ps .*?pump charge "
                         r"([-+]?\d+\.\d+) fC"),
    "settle": re.compile(r"^loop: settle cycle (\d+): phase error ([-+]?\d+\.\d+) ps, pump charge "
                         r"([-+]?\d+\.\d+) fC"),
}


def main(log, kind, out, run):
    rows = [m.groups() for m in (PATTERN[kind].match(l) for l in open(log)) if m]
    if not rows:
        sys.exit(f"{log}: no {kind} lines")
    with open(out, "w") as f:
        f.write(f"# {kind} cycles of a loop bench run, written by tests/cases/loop/record.py from "
                f"its printed lines\n# run: {run}\n# cycle  phase_error_ps  pump_charge_fC\n")
        for k, e, q in rows:
            f.write(f"{k} {e} {q}\n")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:])
