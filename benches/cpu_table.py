#!/usr/bin/env python3
"""CPU minutes of a signoff run, by bench and corner.

    python3 benches/cpu_table.py FOLDER            one table: each bench at each corner, the spec
                                                   check and each fault's reruns apart, and totals
    python3 benches/cpu_table.py FOLDER --parts    and each run's CPU by part and by deck

FOLDER is a signoff run folder (build/signoff/lavssc after `signoff run`, a `signoff sim` --out
folder, or a fault's folder); every run folder under it is read: spec/BENCH/CORNER[/...] in the
spec check, faults/FAULT/run/spec/... in the fault check.

Where each figure comes from, in this order (the table marks the last two):
  the command benches of benches/bench.py: the line that the bench writes at its end in cpu.log,
      the kernel's accounting of the bench's process and of every process that it waited for
      (getrusage: ngspice, the model's Verilator builds and runs), user + system;
  d   a bench that did not end (failed, or stopped by its time-out): the sum of its decks' lines in
      cpu.log, each ngspice's own accounting (os.wait4), so less than the whole;
  t   a deck bench (signoff runs the deck): ngspice's transient analysis time as the deck prints it
      (`rusage trantime`), the transient alone.
A run folder with none of these has no figure: it is counted and named, never taken as zero.
"""
import argparse
import glob
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CPU_LOG = "cpu.log"          # benches/spice.py, record_cpu
TRAN_TIME = re.compile(r"^Transient analysis time\s*=\s*([0-9.eE+-]+)\s*$", re.M)
CORNER_RE = re.compile(r"^(?:tt|ss|ff|sf|fs)_n?\d+C_\d+v\d+")


def config_corners():
    """The corners that the project's configurations name, longest first (a crossing's
    ss_125C_1v71_rclow before ss_125C_1v71)."""
    names = set()
    for path in glob.glob(os.path.join(ROOT, "signoff", "*.toml")) + glob.glob(
            os.path.join(ROOT, "*", "*.toml")):
        try:
            with open(path, "rb") as f:
                names.update(c["name"] for c in tomllib.load(f).get("corner", []) if "name" in c)
        except (OSError, tomllib.TOMLDecodeError, TypeError, KeyError):
            continue
    return sorted(names, key=len, reverse=True)


def split_corner(label, corners):
    """(corner, the rest) of a run folder's first component below its bench."""
    for c in corners:
        if label == c or (label.startswith(c) and not label[len(c)].isalnum()):
            return c, label[len(c):].lstrip("_.-@")
    m = CORNER_RE.match(label)
    if m:
        return m.group(0), label[m.end():].lstrip("_.-@")
    return label, ""


def read_cpu_log(path):
    """(bench line's CPU s or None, [(deck, part, CPU s)]) of one cpu.log."""
    bench, decks = None, []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            cols = line.rstrip("\n").split("\t")
            if len(cols) != 6:
                raise ValueError(f"{path}:{n}: not a cpu.log line: {line!r}")
            kind, name, part = cols[:3]
            user, system = float(cols[3]), float(cols[4])
            if kind == "bench":
                bench = user + system
            elif kind == "deck":
                decks.append((name, part, user + system))
            else:
                raise ValueError(f"{path}:{n}: unknown kind {kind!r}")
    return bench, decks


def is_run(d, files):
    """A run's own folder: a command bench's (command.log, cpu.log) or a deck bench's (a log that
    ngspice's transient time is in, or the post script's log). os.walk goes top-down, and the
    folders below a run (its decks') are not searched."""
    return (CPU_LOG in files or "command.log" in files or "post.log" in files
            or bool(_tran_logs(d, files)))


def runs(folder, corners):
    """Every run folder under folder: dicts with scope, bench, corner, label, cpu_s, how, decks."""
    out = []
    folder = os.path.abspath(folder)
    for d, subdirs, files in os.walk(folder):
        parts = os.path.relpath(d, folder).split(os.sep)
        if "spec" not in parts:
            continue
        k = len(parts) - 1 - parts[::-1].index("spec")     # the last spec/ on the path
        below = parts[k + 1:]
        if len(below) < 2 or not is_run(d, files):
            continue
        subdirs[:] = []                                    # decks below a run are its own
        above = parts[:k]
        scope = "spec check"
        if "faults" in above:
            name = above[above.index("faults") + 1] if above.index("faults") + 1 < len(above) else "?"
            scope = f"fault {name}"
        corner, rest = split_corner(below[1], corners)
        label = "/".join([rest] + below[2:]).strip("/")
        rec = {"scope": scope, "bench": below[0], "corner": corner, "label": label,
               "path": d, "cpu_s": None, "how": "", "decks": []}
        if CPU_LOG in files:
            bench_s, decks = read_cpu_log(os.path.join(d, CPU_LOG))
            rec["decks"] = decks
            if bench_s is not None:
                rec["cpu_s"], rec["how"] = bench_s, ""
            elif decks:
                rec["cpu_s"], rec["how"] = sum(c for _, _, c in decks), "d"
        else:
            tran = _tran_logs(d, files)
            if tran:
                rec["cpu_s"], rec["how"] = sum(tran), "t"
        out.append(rec)
    return out


def _tran_logs(d, files):
    times = []
    for f in sorted(files):
        if f.endswith(".log") and f != "command.log":
            try:
                with open(os.path.join(d, f), errors="replace") as fh:
                    times += [float(x) for x in TRAN_TIME.findall(fh.read())]
            except OSError:
                pass
    return times


def fmt(cells):
    """One table cell: CPU minutes over the runs, their count, and the runs without a figure."""
    if not cells:
        return ""
    got = [c for c in cells if c["cpu_s"] is not None]
    marks = "".join(sorted({c["how"] for c in got if c["how"]}))
    text = f"{sum(c['cpu_s'] for c in got) / 60:.1f}" if got else "no figure"
    if marks:
        text += f" {marks}"
    if len(cells) > 1:
        text += f" ({len(cells)} runs)"
    missing = len(cells) - len(got)
    if got and missing:
        text += f", {missing} without a figure"
    return text


def table(recs, corners_order):
    scopes = sorted({r["scope"] for r in recs}, key=lambda s: (s != "spec check", s))
    corners = [c for c in corners_order if any(r["corner"] == c for r in recs)]
    corners += sorted({r["corner"] for r in recs} - set(corners))
    lines = ["| scope | bench | " + " | ".join(corners) + " | all |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for s in scopes:
        mine = [r for r in recs if r["scope"] == s]
        for b in sorted({r["bench"] for r in mine}):
            rb = [r for r in mine if r["bench"] == b]
            lines.append(f"| {s} | {b} | " + " | ".join(fmt([r for r in rb if r["corner"] == c])
                                                      for c in corners) + f" | {fmt(rb)} |")
        lines.append(f"| {s} | all benches | " + " | ".join(
            fmt([r for r in mine if r["corner"] == c]) for c in corners) + f" | {fmt(mine)} |")
    lines.append("| all | all benches | " + " | ".join(
        fmt([r for r in recs if r["corner"] == c]) for c in corners) + f" | {fmt(recs)} |")
    return lines


def _n(k, word):
    return f"{k} {word}" + ("" if k == 1 else "s")


def parts_lines(recs):
    out = []
    for r in sorted(recs, key=lambda r: (r["scope"] != "spec check", r["scope"], r["bench"],
                                         r["corner"], r["label"])):
        if not r["decks"]:
            continue
        where = f"{r['scope']}: {r['bench']} at {r['corner']}" + (f" {r['label']}" if r["label"] else "")
        total = r["cpu_s"] / 60 if r["cpu_s"] is not None else None
        decks_s = sum(c for _, _, c in r["decks"])
        out.append(f"{where}: {fmt([r])} CPU minutes, {_n(len(r['decks']), 'deck')} {decks_s / 60:.1f}")
        by_part = {}
        for name, part, c in r["decks"]:
            by_part.setdefault(part or "(no part)", []).append((name, c))
        for part, decks in sorted(by_part.items(), key=lambda kv: -sum(c for _, c in kv[1])):
            each = ", ".join(f"{n} {c / 60:.2f}" for n, c in sorted(decks, key=lambda x: -x[1]))
            out.append(f"  {part}: {sum(c for _, c in decks) / 60:.2f} ({_n(len(decks), 'deck')}: {each})")
        if total is not None and not r["how"]:
            out.append(f"  besides the decks (the script and every other process it ran): "
                       f"{total - decks_s / 60:.2f}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("folder")
    ap.add_argument("--parts", action="store_true", help="each run's CPU by part and deck")
    a = ap.parse_args(argv)
    if not os.path.isdir(a.folder):
        sys.exit(f"cpu_table: {a.folder} is not a folder")
    corners = config_corners()
    recs = runs(a.folder, corners)
    if not recs:
        sys.exit(f"cpu_table: {a.folder} holds no run folder (spec/BENCH/CORNER): not a signoff run")
    print(f"CPU minutes of the runs under {a.folder} (user + system; marks: d = decks only, the "
          "bench did not end; t = ngspice's transient analysis time of a deck bench; "
          "see benches/cpu_table.py)")
    print()
    order = ["tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
    print("\n".join(table(recs, order)))
    if a.parts:
        print()
        print("\n".join(parts_lines(recs)))
    missing = [os.path.relpath(r["path"], a.folder) for r in recs if r["cpu_s"] is None]
    if missing:
        print()
        print(f"{len(missing)} run folders without a CPU figure:")
        print("\n".join(f"  {p}" for p in missing))


if __name__ == "__main__":
    main()
