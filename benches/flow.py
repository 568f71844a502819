#!/usr/bin/env python3
"""lavssc's flow bench (command bench `flow` of signoff/lavssc.toml, no corners: the flow times its
own two Liberty corners in one OpenROAD session).

    python3 benches/flow.py            in $SIGNOFF_DIR (signoff sets it), from the project root

1. Runs flow/run.sh in $SIGNOFF_DIR/orfs: lavssc_ctrl (rtl/) through the stock ORFS flow on
   sky130hd, synthesis to the final report, with flow/config.mk and flow/lavssc_ctrl.sdc; the
   flow's LVS is not run. OpenROAD uses FLOW_THREADS threads (default 2), at the priority that
   the bench is given.
2. Reads the flow's reports (REPORTS, LOGS: reports/ and logs/sky130hd/lavssc_ctrl/base/):
     REPORTS/6_corners.rpt   worst setup and hold slack at the slow and fast corners, each with
                             its own RC extraction of the routed layout (flow/report.tcl)
     LOGS/5_2_route.log      the detailed router's violation count after its last iteration
                             and check_antennas' net and pin violations after routing
     REPORTS/5_route_drc.rpt the router's violation markers (must agree with the count)
     LOGS/6_report.log       the final cell report and design area
     RESULTS/6_final.def     the die
     REPORTS/synth_stat.txt  the synthesised cell count
Prints
    setup_slack_ns = X      worst setup slack of the two corners (also _slow_ns, _fast_ns)
    hold_slack_ns = X       worst hold slack of the two corners (also _slow_ns, _fast_ns)
    route_violations = N    router DRC markers plus antenna net and pin violations after routing
and, as records: synth_cells, cells (placed, without fill and tap cells), cell_area_um2 (placed
cells with taps, without fill), die_area_um2, utilization_pct, flow_minutes, flow_threads.
Exits non-zero when the flow fails or a report is missing, or any line it reads does not parse.
"""
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = "lavssc_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")


def die(msg):
    print(f"bench error: {msg}", file=sys.stderr, flush=True)
    sys.exit(1)


def read(path):
    if not os.path.isfile(path):
        die(f"missing report {path}")
    with open(path, errors="replace") as f:
        return f.read()


def corner_slacks(path):
    """{(corner, check): (slack_ns, endpoint)} from 6_corners.rpt; every line must parse."""
    got = {}
    for n, line in enumerate(read(path).splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        m = re.fullmatch(r"slack (\w+) (setup|hold) (-?\d+(?:\.\d+)?) (\S+)", line.strip())
        if not m or m.group(1) not in CORNERS:
            die(f"{path}:{n}: unparsed line: {line!r}")
        key = (m.group(1), m.group(2))
        if key in got:
            die(f"{path}:{n}: {key} given twice")
        got[key] = (float(m.group(3)), m.group(4))
    for c in CORNERS:
        for k in ("setup", "hold"):
            if (c, k) not in got:
                die(f"{path}: no {k} slack at corner {c}")
    return got


def route_counts(log_path, drc_path):
    """(router markers, antenna net violations, antenna pin violations) after routing."""
    log = read(log_path)
    drt = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not drt:
        die(f"{log_path}: no 'Number of violations' line of the detailed router")
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        die(f"{log_path}: no check_antennas result (ANT-0001, ANT-0002)")
    markers = len(re.findall(r"^\s*violation type:", read(drc_path), re.M))
    if markers != int(drt[-1]):
        die(f"{drc_path}: {markers} markers against the router's count {drt[-1]}")
    return int(drt[-1]), int(nets[-1]), int(pins[-1])


def cell_report(log_path):
    """(cells without fill and tap, their area with taps) and (design area, utilization)."""
    log = read(log_path)
    i = log.find("Cell type report:")
    if i < 0:
        die(f"{log_path}: no 'Cell type report'")
    rows = {}
    for line in log[i:].splitlines()[1:]:
        m = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)", line)
        if not m:
            break
        rows[m.group(1)] = (int(m.group(2)), float(m.group(3)))
    for k in ("Total", "Fill cell", "Tap cell"):
        if k not in rows:
            die(f"{log_path}: the cell report has no row '{k}'")
    cells = rows["Total"][0] - rows["Fill cell"][0] - rows["Tap cell"][0]
    m = re.findall(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.", log, re.M)
    if not m:
        die(f"{log_path}: no 'Design area' line")
    return cells, float(m[-1][0]), float(m[-1][1])


def die_area(def_path):
    m = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", read(def_path), re.M)
    u = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", read(def_path), re.M)
    if not m or not u:
        die(f"{def_path}: no DIEAREA or UNITS line")
    x0, y0, x1, y1 = (int(v) for v in m.groups())
    s = int(u.group(1))
    return (x1 - x0) * (y1 - y0) / s / s


def synth_cells(path):
    m = re.findall(r"^\s+(\d+)\s+\S+\s+cells$", read(path), re.M)
    if not m:
        die(f"{path}: no cell count")
    return int(m[-1])


def main():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        die("SIGNOFF_DIR is not set: run the bench through signoff")
    run = os.path.join(os.path.abspath(d), "orfs")
    threads = os.environ.get("FLOW_THREADS", "2")
    env = dict(os.environ, FLOW_THREADS=threads)
    log = os.path.join(os.path.abspath(d), "flow.log")
    print(f"flow: flow/run.sh {run} (stock ORFS in {os.environ.get('FLOW_HOME', '/opt/orfs/flow')}, "
          f"{threads} OpenROAD threads, nice {os.nice(0)}); log {log}", flush=True)
    t0 = time.time()
    with open(log, "w") as f:
        r = subprocess.run([os.path.join(ROOT, "flow", "run.sh"), run, "finish"], cwd=ROOT,
                           env=env, stdout=f, stderr=subprocess.STDOUT)
    minutes = (time.time() - t0) / 60
    if r.returncode:
        with open(log, errors="replace") as f:
            tail = f.readlines()[-15:]
        for line in tail:
            print(f"flow: {line.rstrip()}", flush=True)
        die(f"the flow failed (exit {r.returncode}) after {minutes:.1f} min; log {log}")

    sub = os.path.join(PLATFORM, DESIGN, "base")
    rep = os.path.join(run, "reports", sub)
    logs = os.path.join(run, "logs", sub)
    res = os.path.join(run, "results", sub)

    sl = corner_slacks(os.path.join(rep, "6_corners.rpt"))
    drc, ant_nets, ant_pins = route_counts(os.path.join(logs, "5_2_route.log"),
                                           os.path.join(rep, "5_route_drc.rpt"))
    cells, area, util = cell_report(os.path.join(logs, "6_report.log"))
    die_um2 = die_area(os.path.join(res, "6_final.def"))
    n_synth = synth_cells(os.path.join(rep, "synth_stat.txt"))

    for c in CORNERS:
        for k in ("setup", "hold"):
            s, ep = sl[(c, k)]
            print(f"flow: {c} {k}: worst slack {s:.4f} ns at {ep}", flush=True)
    print(f"flow: router markers {drc}, antenna violations {ant_nets} nets, {ant_pins} pins", flush=True)
    print(f"setup_slack_ns = {min(sl[(c, 'setup')][0] for c in CORNERS):.4f}", flush=True)
    print(f"hold_slack_ns = {min(sl[(c, 'hold')][0] for c in CORNERS):.4f}", flush=True)
    for c in CORNERS:
        print(f"setup_slack_{c}_ns = {sl[(c, 'setup')][0]:.4f}", flush=True)
        print(f"hold_slack_{c}_ns = {sl[(c, 'hold')][0]:.4f}", flush=True)
    print(f"route_violations = {drc + ant_nets + ant_pins}", flush=True)
    print(f"synth_cells = {n_synth}", flush=True)
    print(f"cells = {cells}", flush=True)
    print(f"cell_area_um2 = {area:.0f}", flush=True)
    print(f"die_area_um2 = {die_um2:.0f}", flush=True)
    print(f"utilization_pct = {util:.0f}", flush=True)
    print(f"flow_minutes = {minutes:.1f}", flush=True)
    print(f"flow_threads = {threads}", flush=True)


if __name__ == "__main__":
    main()
