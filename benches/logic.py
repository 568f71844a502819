#!/usr/bin/env python3
"""lavssc's logic bench (command bench `logic` of signoff/lavssc.toml, no corners: the logic is
digital and the corners enter only through the model's parameter tables).

    python3 benches/logic.py            in $SIGNOFF_DIR (signoff sets it), from the project root

1. Builds tb/logic_tb.sv around the model (model/lavssc_model.sv) and the RTL (rtl/) under
   Verilator with the RTL's assertions live (mk/model.mk, target logic-tb), in the run folder.
2. Runs each case of tb/logic_tb.sv in its own process from reset, with the model's parameters
   from the three corner tables tests/cases/model_params_CORNER.txt (written by the blocks
   bench's model part; their first line names the run). At every table: lock from reset, no band
   within reach (far), a band that cannot reach once the loop runs (reach), the VCO 20 MHz fast
   with the loop opened (dr7), the target midway between two band centres with spread on (mid).
   At tt: spread on and off, loss of lock and relock, registers, the trim's three cases, a table
   whose nearest band is not in the search's last pair (written here, from the tt table), and
   the pinned VCO, the listed miss.
3. Icarus: lavssc_ctrl through reset (tb/reset_x_tb.sv, mk/rtl.mk's reset-x, built in the run
   folder): reset_x_outputs.
4. The logic's ports against the top level's (CTRL_WIRING): every port of rtl/lavssc_ctrl.sv that
   meets the analog must name ports of subckt pll (circuits/pll.spice), one a bit, each on an
   instance inside pll; a port that the table does not know, or a width that differs, stops the
   bench. ctrl_unwired_ports.
Prints each case's figures and failed checks, then
    failures = N            checks failed over every case (a case that stops on an assertion or
                            prints no verdict counts as one failed check)
    cal_fail_flagged = 0|1  1 when every cal-fail case (far, reach at every table) ended in
                            CAL_FAIL with lock never claimed
    reset_x_outputs = N     outputs unknown after reset (Icarus)
    ctrl_unwired_ports = N  lavssc_ctrl's analog-facing ports with no pll port to meet (4.)
    misses = N              listed misses (signoff/pending names each), not failures
Exits non-zero only when the bench cannot run: a build that fails, a missing table, an unread
reset test.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
TARGET = 2.394e9           # the band search's target, Hz (band_cal.sv, TARGET_X10)
COUNT_HZ = 10e6            # one count of the search (N = 16, 1.6 us)
# the table whose nearest band is outside the search's last pair (second review, case 1): three
# bands of the tt table moved (at vdd/2) so that the search counts 4 (2405 MHz, fast), 6 (2370,
# slow) and 5 (2420, fast), and ends on the pair 5, 6; band 4 is the nearest of all its counts
NEAREST_MOVE = {4: 2405e6, 5: 2420e6, 6: 2370e6}
NEAREST_BAND = 4
TRIM_CASES = [("-1.7", "0.1", 0), ("2.3", "-0.1", 0), ("0.05", "0.3", 1)]
JOBS = 2                   # cases at once (signoff runs this bench beside the analog ones)

# Where each port of lavssc_ctrl meets the chip: the pll ports it comes from or goes to, one a bit
# from the vector's top, or None for a port that meets the SoC (reset, APB, status)
CTRL_WIRING = {
    "ref_clk": ["ref"], "div_clk": ["div"], "up": ["upl"], "dn": ["dnl"], "refd": ["refd"],
    "divd": ["divd"], "cmp": ["cmp"], "pd": ["pd"], "cal": ["cal"], "en": ["en"],
    "band": ["b2", "b1", "b0"], "icp": ["icp1", "icp0"], "p": ["p3", "p2", "p1", "p0"],
    "trim": ["t5", "t4", "t3", "t2", "t1", "t0"], "chop": ["chop"],
    "rst_n": None, "psel": None, "penable": None, "pwrite": None, "paddr": None, "pwdata": None,
    "prdata": None, "pready": None, "lock": None, "cal_fail": None,
}


def die(msg):
    print(f"bench error: {msg}", file=sys.stderr, flush=True)
    sys.exit(1)


def read_table(path):
    """The VCO table {band: [(vctrl, f)]} and vdd of a parameter file."""
    vco, vdd = {}, None
    with open(path) as f:
        for line in f:
            w = line.split()
            if len(w) == 4 and w[0] == "vco":
                vco.setdefault(int(w[1]), []).append((float(w[2]), float(w[3])))
            elif len(w) == 2 and w[0] == "vdd":
                vdd = float(w[1])
    if vdd is None or sorted(vco) != list(range(8)):
        die(f"{path}: no vdd or an incomplete VCO table")
    return {b: sorted(p) for b, p in vco.items()}, vdd


def f_at(pts, v):
    for (v0, f0), (v1, f1) in zip(pts, pts[1:]):
        if v <= v1:
            return f0 + (f1 - f0) * (v - v0) / (v1 - v0)
    (v0, f0), (v1, f1) = pts[-2], pts[-1]
    return f0 + (f1 - f0) * (v - v0) / (v1 - v0)


def band_plan(path):
    """f at vdd/2 per band; the acceptable bands (within one count of the nearest); the df that
    puts the target midway between the two band centres around it."""
    vco, vdd = read_table(path)
    fm = {b: f_at(vco[b], vdd / 2) for b in vco}
    err = {b: abs(fm[b] - TARGET) for b in fm}
    best = min(err.values())
    ok = sorted(b for b in err if err[b] <= best + COUNT_HZ)
    pair = [b for b in range(7) if fm[b] >= TARGET >= fm[b + 1]]
    if not pair:
        die(f"{path}: no two adjacent bands hold {TARGET / 1e9} GHz at vdd/2")
    b = pair[0]
    df = TARGET - (fm[b] + fm[b + 1]) / 2
    return fm, ok, df, vdd


def nearest_table(src, dst):
    vco, vdd = read_table(src)
    move = {b: f - f_at(vco[b], vdd / 2) for b, f in NEAREST_MOVE.items()}
    with open(src) as f, open(dst, "w") as g:
        g.write(f"# written by benches/logic.py from {os.path.relpath(src, ROOT)}: bands "
                + ", ".join(f"{b} at {f / 1e6:.0f} MHz" for b, f in NEAREST_MOVE.items())
                + " at vdd/2 (each band's curve moved as a whole), for the case 'nearest'\n")
        for line in f:
            w = line.split()
            if len(w) == 4 and w[0] == "vco" and int(w[1]) in move:
                line = f"vco {w[1]} {w[2]} {float(w[3]) + move[int(w[1])]:.6e}\n"
            g.write(line)


def ctrl_ports(path, module="lavssc_ctrl"):
    """[(direction, name, width)] of the module's port list (ANSI style, one 'input logic' or
    'output logic' declaration a line, names separated by commas)."""
    with open(path) as f:
        lines = [l.split("//")[0].strip() for l in f]
    k = next((i for i, l in enumerate(lines) if re.match(rf"module\s+{module}\b", l)), None)
    if k is None:
        die(f"{path}: no module {module}")
    ports, inlist = [], False
    for l in lines[k:]:
        if l.startswith(") ("):
            inlist = True
            continue
        if not inlist or not l:
            continue
        if l.startswith(");"):
            break
        m = re.fullmatch(r"(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*([\w\s,]+?),?", l)
        if not m:
            die(f"{path}: port line not read: {l!r}")
        w = abs(int(m.group(2)) - int(m.group(3))) + 1 if m.group(2) else 1
        for n in m.group(4).split(","):
            if n.strip():
                ports.append((m.group(1), n.strip(), w))
    if not ports:
        die(f"{path}: no port list read for {module}")
    return ports


def subckt_nets(path, name="pll"):
    """The ports of subckt name in a SPICE file, and the nets that an instance (X line) inside it
    touches."""
    with open(path) as f:
        raw = [l.split("$")[0].rstrip() for l in f if not l.lstrip().startswith("*")]
    lines = []
    for l in raw:
        if l.startswith("+") and lines:
            lines[-1] += " " + l[1:]
        elif l.strip():
            lines.append(l)
    k = next((i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", name]), None)
    if k is None:
        die(f"{path}: no subckt {name}")
    ports = [t for t in lines[k].split()[2:] if "=" not in t]
    nets = set()
    for l in lines[k + 1:]:
        tok = l.split()
        if tok[0].lower() == ".ends":
            return ports, nets
        if tok[0][0] in "xX":
            nets.update(t for t in tok[1:-1] if "=" not in t)
    die(f"{path}: subckt {name} has no .ends")


def unwired_ports(ctrl, pll_ports, pll_nets, wiring=None):
    """lavssc_ctrl's ports that face the analog and lack a pll port on an instance: [(name, why)].
    A port missing from the wiring table, a stale entry or a width that differs stops the bench."""
    wiring = CTRL_WIRING if wiring is None else wiring
    names = {n for _, n, _ in ctrl}
    stale = sorted(set(wiring) - names)
    if stale:
        die(f"the wiring table names ports that lavssc_ctrl does not have: {', '.join(stale)}")
    out = []
    for d, n, w in ctrl:
        if n not in wiring:
            die(f"lavssc_ctrl's {d} {n} is not in the wiring table (pll ports or None for the SoC)")
        to = wiring[n]
        if to is None:
            continue
        if len(to) != w:
            die(f"lavssc_ctrl's {n} is {w} bits wide, the wiring table names {len(to)} pll ports")
        why = [f"no pll port {p}" if p not in pll_ports else f"pll's {p} reaches no instance"
               for p in to if p not in pll_ports or p not in pll_nets]
        if why:
            out.append((n, "; ".join(why)))
    return out


def run_case(exe, rundir, tag, params, case, args):
    log = os.path.join(rundir, f"case_{tag}.log")
    cmd = [exe, f"+params={params}", f"+case={case}", *args]
    try:
        r = subprocess.run(cmd, cwd=rundir, capture_output=True, text=True, timeout=900)
        out, rc = r.stdout + r.stderr, r.returncode
    except subprocess.TimeoutExpired as e:
        out, rc = (e.stdout or b"").decode() if isinstance(e.stdout, bytes) else (e.stdout or ""), -1
        out += "\ncase stopped: over 900 s"
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n" + out)
    return tag, out, rc


def main():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        die("SIGNOFF_DIR is not set: run the bench through signoff")
    d = os.path.abspath(d)
    # 4. (read first: a port list that cannot be read stops the bench before the build)
    pll_ports, pll_nets = subckt_nets(os.path.join(ROOT, "circuits", "pll.spice"))
    ctrl = ctrl_ports(os.path.join(ROOT, "rtl", "lavssc_ctrl.sv"))
    unwired = unwired_ports(ctrl, pll_ports, pll_nets)
    obj = os.path.join(d, "obj")
    os.makedirs(obj, exist_ok=True)

    # 1. the build
    with open(os.path.join(d, "build.log"), "w") as f:
        r = subprocess.run(["make", "-f", "mk/model.mk", f"LOGIC_OBJ={obj}", "logic-tb"],
                           cwd=ROOT, stdout=f, stderr=subprocess.STDOUT)
    exe = os.path.join(obj, "Vlogic_tb")
    if r.returncode or not os.path.exists(exe):
        die(f"the logic bench's Verilator build failed (log {os.path.join(d, 'build.log')})")
    print("logic: tb/logic_tb.sv around model/lavssc_model.sv and rtl/*.sv, Verilator --assert", flush=True)

    # 2. the cases
    runs = []
    for c in CORNERS:
        params = os.path.join(ROOT, "tests", "cases", f"model_params_{c}.txt")
        if not os.path.exists(params):
            die(f"no table {params}")
        with open(params) as f:
            print(f"logic: table {c}: {f.readline().strip().lstrip('# ')}", flush=True)
        fm, ok, df, vdd = band_plan(params)
        print(f"logic: {c}: f at vdd/2 = {vdd / 2:.3f} V by band (MHz): "
              + ", ".join(f"{b} {fm[b] / 1e6:.1f}" for b in range(8))
              + f"; nearest {TARGET / 1e9} GHz: band {' or '.join(map(str, ok))}; midway df {df / 1e6:+.2f} MHz",
              flush=True)
        near = ok[0] if len(ok) == 1 else -1
        runs += [(f"lock_{c}", params, "lock", [f"+near={near}"], ok),
                 (f"far_{c}", params, "far", [], None),
                 (f"reach_{c}", params, "reach", [], None),
                 (f"dr7_{c}", params, "dr7", [], None),
                 (f"mid_{c}", params, "mid", [f"+df={df:.6e}"], None)]
    tt = os.path.join(ROOT, "tests", "cases", f"model_params_{CORNERS[0]}.txt")
    near_tab = os.path.join(d, "model_params_nearest.txt")
    nearest_table(tt, near_tab)
    runs += [("nearest_tt", near_tab, "nearest", [f"+near={NEAREST_BAND}"], None),
             ("spread_tt", tt, "spread", [], None),
             ("relock_tt", tt, "relock", [], None),
             ("regs_tt", tt, "regs", [], None),
             ("pinned_tt", tt, "pinned", [], None)]
    for i, (oi, oc, split) in enumerate(TRIM_CASES):
        runs.append((f"trim{i + 1}_tt", tt, "trim", [f"+oi={oi}", f"+oc={oc}", f"+split={split}"], None))

    with ThreadPoolExecutor(JOBS) as ex:
        done = list(ex.map(lambda r: run_case(exe, d, r[0], r[1], r[2], r[3]), runs))

    failures, misses, flagged = 0, [], []
    for (tag, params, case, args, ok), (_, out, rc) in zip(runs, done):
        figs = {m.group(1): float(m.group(2)) for m in
                re.finditer(r"^(\w+) = (-?[0-9.eE+-]+)\s*$", out, re.M)}
        fails = [l for l in out.splitlines() if l.startswith("FAIL:")]
        asserts = [l for l in out.splitlines() if "Assertion failed" in l or l.startswith("%Error")]
        n = len(fails) + len(asserts)
        if "failures" not in figs or rc != 0:
            n = max(n, 1)
            if not fails and not asserts:
                fails = [f"FAIL: case {tag} ended without a verdict (exit {rc}; log case_{tag}.log)"]
        if ok is not None and "band" in figs and int(figs["band"]) not in ok:
            n += 1
            fails.append(f"FAIL: band {int(figs['band'])}, not among the nearest {ok}")
        failures += n
        shown = ", ".join(f"{k} {v:g}" for k, v in figs.items() if k not in ("failures", "misses"))
        extra = [l for l in out.splitlines() if l.startswith("trials") or l.startswith("MISS")]
        print(f"logic: case {tag}: {'ok' if n == 0 else f'{n} failed'}; {shown}"
              + "".join(f"; {l}" for l in extra), flush=True)
        for l in (fails + asserts)[:6]:
            print(f"logic:   {l}", flush=True)
        if len(fails + asserts) > 6:
            print(f"logic:   ... and {len(fails + asserts) - 6} more (log case_{tag}.log)", flush=True)
        if case in ("far", "reach"):
            flagged.append(figs.get("cal_fail_flagged", 0) == 1)
        if figs.get("misses", 0) > 0:
            misses += [l for l in out.splitlines() if l.startswith("MISS")]
        if case == "mid":
            print(f"mid_vctrl_excursion_v_{tag.split('_', 1)[1]} = {figs.get('vctrl_excursion_v', float('nan')):.4f}",
                  flush=True)
        if case == "lock" and "lock_time_us" in figs:
            print(f"lock_time_us_{tag.split('_', 1)[1]} = {figs['lock_time_us']:.3f}", flush=True)

    # 3. Icarus reset test
    rtl = os.path.join(d, "rtl")
    r = subprocess.run(["make", "-s", "-f", "mk/rtl.mk", f"RTL_BUILD={rtl}", "reset-x"], cwd=ROOT,
                       capture_output=True, text=True)
    with open(os.path.join(d, "reset_x.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    m = re.search(r"^reset_x_outputs = (\d+)\s*$", r.stdout, re.M)
    if not m:
        die(f"the Icarus reset test printed no reset_x_outputs (exit {r.returncode}; log {rtl}/../reset_x.log)")
    for l in r.stdout.splitlines():
        if l.strip() and not l.startswith("reset_x_outputs"):
            print(f"logic: reset test: {l}", flush=True)

    for l in misses:
        print(f"logic: listed miss: {l}", flush=True)
    print(f"misses = {len(misses)}", flush=True)
    print(f"failures = {failures}", flush=True)
    print(f"cal_fail_flagged = {1 if flagged and all(flagged) else 0}", flush=True)
    print(f"reset_x_outputs = {int(m.group(1))}", flush=True)
    n_an = sum(1 for _, n, _ in ctrl if CTRL_WIRING[n] is not None)
    print(f"logic: ports: {n_an} of lavssc_ctrl's {len(ctrl)} ports meet pll "
          f"({len(pll_ports)} ports)", flush=True)
    for n, why in unwired:
        print(f"logic: ports: lavssc_ctrl's {n}: {why}", flush=True)
    print(f"ctrl_unwired_ports = {len(unwired)}", flush=True)


if __name__ == "__main__":
    main()
