"""agree: the model's phase-step response against the loop bench's settling run.

The loop bench's settling run (benches/parts/loop.py, settle) starts the loop from a preset band
and vctrl, N = 24 with spread off, div early at the first compared ref edge by PHASE_STEP, and
goes on by count until the pump's charge has settled. The model (model/lavssc_model.sv around the
RTL) is started the same way by model/lavssc_model_step.sv: the same band, every filter node at
the settling run's vctrl, and div's first edge at the settling run's first phase error (the step
as the PFD saw it: PHASE_STEP plus the reference receiver's delay), then as many reference cycles
as the settling run held. Its parameters are this corner's, from the blocks bench's model decks
(benches/parts/model.py), which the loop bench runs beside its settling run (param_jobs). The
figure is the largest difference of the two phase-error responses over the settling run's cycles
that its waveform holds whole, as a share of PHASE_STEP (step_err).

    python3 benches/parts/agree.py --run DIR/settle [--params FILE] [--out DIR]
re-runs the comparison on a settling run's folder (settle/, or make lock-full's full/): its deck
gives the preset, its waveform the phase errors; the parameter file defaults to the one that the
bench wrote beside it (DIR/agree/model_params_CORNER.txt).
"""
import argparse
import atexit
import os
import re
import subprocess
import sys
import textwrap
import threading
import time

import numpy as np

if __name__ == "__main__":
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from spice import BenchError, run_deck, show  # noqa: E402
from parts import cal as cal_part  # noqa: E402
from parts import div as div_part  # noqa: E402
from parts import loop  # noqa: E402
from parts import model  # noqa: E402
from parts import pump as pump_part  # noqa: E402
from parts import vco as vco_part  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
STEP = loop.PHASE_STEP          # the figure's denominator, s
T = 1 / loop.F_REF
FIRST_TOL = 0.1e-12             # the model's first phase error equals the one asked, within this
LIMIT_PCT = 20.0                # the row's bound (signoff/lavssc.limits.toml, model_agreement),
                                # drawn on the plot only
MODEL_TIMEOUT_S = 600           # a safety net: the model's run takes well under a second


# ---------------------------------------------------------------------------------------------
# the model's parameters at this corner

def param_jobs(ctx, vco):
    """The blocks bench's model decks (benches/parts/model.py) at this corner, the two
    varactor-load decks of the vco part at 0.4 and 1.3 V (vco:measure_loop measures the load at
    vdd/2 only) and the cal part's forcing-impedance deck (r_cal: the model's cal = 1 in BIAS,
    before the preset is set; the model stops on a missing parameter)."""
    for k in ("table", "vco_cvar_ff", "vco_swing_min_v", "vco_swing_cm_v", "vco_rp_ohm",
              "vco_fmin_ghz", "vco_fmax_ghz"):
        if k not in vco:
            raise BenchError(f"the VCO part gave no {k}, which the model's parameters need")
    pump_body, _, _ = pump_part._pump_deck(ctx, pump_part._r1_line(ctx))
    dz_body, dz_expect = model.dz_deck(ctx)
    dz_body = dz_body.replace("{cvar}", f"{vco['vco_cvar_ff'] * 1e-15:.4e}")
    div_job, fin = model.div_deck(ctx, {"vco": vco})
    cal_rout = [j for j in cal_part.jobs(ctx) if j[0] == "cal_rout"]
    if len(cal_rout) != 1:
        raise BenchError("benches/parts/cal.py has no deck cal_rout")
    jobs = [model.lpf_deck(ctx),
            ("pump_dc", pump_body, [f"iup{k}" for k in range(11)] + [f"idn{k}" for k in range(11)]
             + ["ir1", "ivcp_idle"], ()),
            ("pump_pfd", pump_part._pfd_deck(ctx),
             ["tu_r", "td_r", "tu_f", "td_f", "refd_d", "divd_d", "ipfd"], ()),
            ("model_dz", dz_body, dz_expect, ()),
            div_job]
    jobs += [vco_part.mid_deck(ctx.vdd, v, t) for t, v in vco_part.CVAR_POINTS]
    jobs += cal_rout
    return jobs, fin


def run_jobs(ctx, jobs, stop=None):
    """The decks one after the other (one ngspice beside the settling run's), {name: figures};
    none starts once stop (a threading.Event) is set."""
    out = {}
    for name, body, expect, inc in jobs:
        if stop is not None and stop.is_set():
            raise BenchError("the model's parameter decks were stopped with the bench")
        out[name] = run_deck(ctx, name, body, expect, extra_includes=inc)
    return out


def params(ctx, vco, res, fin, commit=None):
    """The model's parameter file from the decks' figures, as benches/parts/model.py builds it
    (the same decks, the same rules); returns its path."""
    r_lpf, r_pump, r_pfd, r_dz = res["model_lpf"], res["pump_dc"], res["pump_pfd"], res["model_dz"]
    cv = {t: vco_part.load_checked(t, res[f"vco_cvar_{t[1:]}"]) for t, _ in vco_part.CVAR_POINTS}
    rr = res["cal_rout"]
    r_cal = (rr["vend"] - rr["vpre"]) / 50e-6
    if not r_cal > 0:
        raise BenchError("cal_rout: v(vcp) did not rise with current pushed into it")
    cw_vcp, cw_vctrl = model.wire_loads(ctx)
    vals = {d: r_lpf[f"{d.lower()}_val"] for d in model.LPF_DEVICES}
    for k, x in vals.items():
        if not x > 0:
            raise BenchError(f"model_lpf: {k} measured as {x}")
    p = {"vdd": ctx.vdd, "f_ref": loop.F_REF, "r1": vals["XR1"], "c1": vals["XC1"],
         "c2": vals["XC2"], "r3": vals["XR3"], "c3": vals["XC3"], "cw_vcp": cw_vcp,
         "cw_vctrl": cw_vctrl, "r_cal": r_cal, "cvar_0v4": cv["v0v4"] * 1e-15,
         "cvar_mid": vco["vco_cvar_ff"] * 1e-15, "cvar_1v3": cv["v1v3"] * 1e-15}
    prow, _ = model.pump_pfd_params(ctx, p, r_pump, r_pfd, r_dz)
    p["t_mmd"] = model.mmd_delay(ctx, fin)
    table = {"pump": prow, "vco": {int(b): sorted(pts) for b, pts in vco["table"].items()}}
    path = ctx.path("agree", f"model_params_{ctx.corner}.txt")
    model.write_params(ctx, path, p, table, [
        "r1 c1 c2 r3 c3: circuits/lpf.spice's devices at this corner (deck model_lpf); cw_*: pll.spice",
        "i_up/i_dn per code, pump table: deck pump_dc (benches/parts/pump.py); t_rst t_refd t_divd: "
        "deck pump_pfd", "t_dz: deck model_dz; t_mmd: deck model_div; r_cal: deck cal_rout "
        "(benches/parts/cal.py); cvar_0v4, cvar_1v3: decks vco_cvar_0v4, vco_cvar_1v3; cvar_mid "
        "and the vco table: the loop bench's VCO part"])
    # the first line names its generator: this part, the model part's decks and rules
    with open(path) as f:
        lines = f.read().splitlines(True)
    lines[0] = (f"# lavssc model parameters, written by benches/parts/agree.py (loop bench) with "
                f"benches/parts/model.py's decks at {ctx.corner}, run folder {ctx.dir}, commit "
                f"{commit or div_part._commit(ctx.root)}\n")
    with open(path, "w") as f:
        f.writelines(lines)
    return path


def margin_over_range(path, f_lo=2.34e9, f_hi=2.46e9):
    """The least phase margin (model/loop_gain.py: C3 as measured at this corner, vctrl's wire
    load and the varactors' measured load at that vctrl) over every band and VCO-table point
    whose frequency lies within f_lo..f_hi, where the loop can lock (R-5: C3 below the varactors'
    largest load at some corner); (margin deg, band, vctrl, bandwidth Hz, the load F)."""
    p = model.loop_gain.read_params(path)
    worst = None
    for b in sorted(p["vco"]):
        for v, f in p["vco"][b]:
            if f_lo <= f <= f_hi:
                fc, pm, _, _, _ = model.loop_gain.bandwidth_margin(p, b, v)
                if worst is None or pm < worst[0]:
                    worst = (pm, b, v, fc, model.loop_gain.cvar(p, v))
    if worst is None:
        raise BenchError(f"{path}: no VCO table point within {f_lo / 1e9}-{f_hi / 1e9} GHz")
    return worst


# ---------------------------------------------------------------------------------------------
# the model from the preset

def build(obj, cflags=None):
    """Verilator build of model/lavssc_model_step.sv around the RTL (mk/model.mk, model-step) in
    obj, at the bench's own priority (niced to 19 in CI run 16, it got almost none of the machine
    beside the blocks bench and held the loop bench for over 30 minutes after its runs had ended);
    cflags: the C++ compiler's optimisation (the make file's -O2 unless given); returns the
    binary."""
    os.makedirs(obj, exist_ok=True)
    log = os.path.join(obj, "build.log")
    extra = [f"STEP_CFLAGS={cflags}"] if cflags else []
    with open(log, "w") as f:
        r = subprocess.run(["make", "-f", "mk/model.mk", f"STEP_OBJ={obj}",
                            *extra, "model-step"], cwd=ROOT, stdout=f, stderr=subprocess.STDOUT)
    exe = os.path.join(obj, "Vlavssc_model_step")
    if r.returncode or not os.path.exists(exe):
        raise BenchError(f"the model's Verilator build (model-step) failed (log {log})")
    return exe


def read_trace(path):
    """The step run's trace: ref edges (time, vctrl, vcp) and div edges (time), each in order."""
    if not os.path.exists(path):
        raise BenchError(f"the model's step run wrote no {path}")
    r, d = [], []
    for n, line in enumerate(open(path), 1):
        tok = line.split()
        try:
            if tok and tok[0] == "r" and len(tok) == 4:
                r.append([float(x) for x in tok[1:]])
                continue
            if tok and tok[0] == "d" and len(tok) == 2:
                d.append(float(tok[1]))
                continue
        except ValueError:
            pass
        raise BenchError(f"{path}:{n}: an unparsed line: {line.strip()!r}")
    r, d = np.array(r, float).reshape(-1, 3), np.array(d, float)
    if len(r) < 2 or len(d) < 2:
        raise BenchError(f"{path}: {len(r)} ref and {len(d)} div edges")
    if np.any(np.diff(r[:, 0]) <= 0) or np.any(np.diff(d) <= 0):
        raise BenchError(f"{path}: edge times out of order")
    return r, d


def run_step(exe, params_path, band, vpreset, pe0, n, trace):
    """The model from the preset: n compared reference cycles; (ref edges, phase errors, vctrl at
    each ref edge, printed figures)."""
    args = [exe, f"+params={params_path}", f"+trace={trace}", f"+band={int(band)}",
            f"+vpreset={vpreset:.9f}", f"+pe0={pe0:.6e}", f"+cycles={int(n)}"]
    try:
        r = subprocess.run(args, cwd=os.path.dirname(trace), capture_output=True, text=True,
                           timeout=MODEL_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model's step run ran past {MODEL_TIMEOUT_S} s")
    with open(os.path.splitext(trace)[0] + ".log", "w") as f:
        f.write(" ".join(args) + "\n" + r.stdout + r.stderr)
    if r.returncode:
        raise BenchError(f"the model's step run failed (exit {r.returncode}): "
                         f"{(r.stdout + r.stderr).strip().splitlines()[-3:]}")
    figs = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^(\w+) = (-?[0-9.eE+-]+)$", line.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
    for k in ("release_t", "first_ref_t", "preset_band", "preset_vctrl_v"):
        if k not in figs:
            raise BenchError(f"the model's step run printed no {k}")
    if int(figs["preset_band"]) != int(band):
        raise BenchError(f"the model ran on band {int(figs['preset_band'])}, not {band}")
    re_, d = read_trace(trace)
    re_ = re_[:n]
    if len(re_) < n:
        raise BenchError(f"the model's step run gave {len(re_)} ref edges for {n} cycles")
    if abs(re_[0, 0] - figs["first_ref_t"]) > 1e-15:
        raise BenchError("the model's trace does not start at its first compared ref edge")
    pe = loop.edge_errors(re_[:, 0], d)
    if abs(pe[0] - pe0) > FIRST_TOL:
        raise BenchError(f"the model's first phase error is {pe[0] * 1e12:.3f} ps, not the "
                         f"{pe0 * 1e12:.3f} ps asked")
    return re_[:, 0], pe, re_[:, 1], figs


# ---------------------------------------------------------------------------------------------
# the comparison

def step_err(pe_model, pe_trans, step=STEP):
    """100 max_k |pe_model[k] - pe_trans[k]| / step, over cycles k of both (the same count), and
    the k where it is largest."""
    a, b = np.asarray(pe_model, float), np.asarray(pe_trans, float)
    if a.ndim != 1 or a.shape != b.shape or len(a) < 1:
        raise BenchError(f"step_err: {a.shape} model errors against {b.shape} transistor errors")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise BenchError("step_err: a phase error that is not a number")
    if not step > 0:
        raise BenchError("step_err: the step must be above zero")
    dif = np.abs(a - b)
    k = int(np.argmax(dif))
    return 100 * float(dif[k]) / step, k


def whole_cycles(t_end, t_first, n):
    """How many of the settling run's n cycles (windows of one period centred on t_first + k T)
    the waveform, ending at t_end, holds whole."""
    return int(np.sum(t_first + T * np.arange(n) + T / 2 <= t_end))


def compare(ctx_dir, corner, exe, params_path, st, tag, label):
    """The model from the settling run's preset against its phase errors; prints the figures
    (prefix tag) and writes the plot, which names the run by label. st: band, vctrl0, pe (one
    per deck cycle), whole (cycles the waveform holds whole), name."""
    n = int(st["whole"])
    if n < 2:
        raise BenchError(f"the settling run holds {n} whole cycles: nothing to compare")
    pe_t = np.asarray(st["pe"], float)[:n]
    out = os.path.join(ctx_dir, "agree")
    os.makedirs(out, exist_ok=True)
    trace = os.path.join(out, f"step_{st['name']}.txt")
    r_m, pe_m, vc_m, figs = run_step(exe, params_path, st["band"], st["vctrl0"], float(pe_t[0]),
                                     n, trace)
    err, k = step_err(pe_m, pe_t)
    pre = f"{tag}_" if tag else ""
    print(f"loop: {pre}step_err_pct: the model (model/lavssc_model_step.sv around the RTL, "
          f"parameters {params_path}) from the {st['name']} run's preset (band {st['band']}, "
          f"every filter node at {st['vctrl0']:.4f} V, N = 24, spread off) and its first phase "
          f"error {pe_t[0] * 1e12:+.2f} ps, against that run over its {n} whole cycles from the "
          f"first comparison (cycles 1 to {n}); largest difference at cycle {k + 1}: model "
          f"{pe_m[k] * 1e12:+.2f} ps, transistors {pe_t[k] * 1e12:+.2f} ps", flush=True)
    show(f"{pre}step_err_pct", err)
    show(f"{pre}step_err_cycle", k + 1)
    show(f"{pre}step_cycles", n)
    show(f"{pre}step_first_ps", pe_t[0] * 1e12)
    png = plot(out, corner, st["name"], pe_m, pe_t, err, k, label)
    return {"step_err_pct": err, "cycle": k + 1, "cycles": n, "png": png,
            "pe_model": pe_m, "pe_trans": pe_t}


def plot(out, corner, name, pe_m, pe_t, err, k, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    png = os.path.join(out, f"step_{'full_' if name == 'full' else ''}{corner}.png")
    c = np.arange(1, len(pe_t) + 1)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.8), dpi=100, sharex=True,
                                 gridspec_kw={"height_ratios": [2, 1]})
    what = "whole pll.spice" if name == "full" else "settling run"
    a1.plot(c, pe_t * 1e12, ".-", ms=2, lw=0.8, label=f"transistors ({what})")
    a1.plot(c, pe_m * 1e12, ".-", ms=2, lw=0.8, label="model")
    a1.axhline(0, color="k", lw=0.5)
    a1.set_ylabel("phase error at the PFD (ps)")
    a1.legend(fontsize=7)
    a1.set_title(f"phase step at {corner}: model against {what}, first error "
                 f"{pe_t[0] * 1e12:+.1f} ps at the PFD\nstep_err_pct {err:.2f} "
                 f"(largest difference over {STEP * 1e12:.0f} ps, at cycle {k + 1})", fontsize=8)
    a2.plot(c, 100 * (pe_m - pe_t) / STEP, lw=0.8, color="C2")
    for y in (-LIMIT_PCT, LIMIT_PCT):
        a2.axhline(y, color="C3", lw=0.5, ls="--")
    a2.axhline(0, color="k", lw=0.5)
    a2.set_ylabel("model - transistors\n(% of the step)", fontsize=8)
    a2.set_xlabel("reference cycle from the first comparison")
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.text(0.01, 0.005, "\n".join(textwrap.wrap(f"benches/parts/agree.py; {label}", 110)),
             fontsize=6, va="bottom")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(png)
    plt.close(fig)
    return png


# ---------------------------------------------------------------------------------------------
# the loop bench's use, and a settling run's folder

class Params:
    """The model's build at once and its parameter decks in a thread of their own, beside the
    settling run: the decks from the start (start), or once after() has been called (the loop
    bench calls it as its ten cycles end, so that the decks take their ngspice); then the
    comparison (compare) once the settling run has ended."""

    def __init__(self, ctx, vco, start=True):
        self.ctx, self.vco, self.res = ctx, vco, {}
        self.commit = div_part._commit(ctx.root)   # the bench's code, read as it starts
        jobs, self.fin = param_jobs(ctx, vco)
        self.t0 = time.time()
        self.stop, self.go = threading.Event(), threading.Event()
        if start:
            self.go.set()
        self.th = threading.Thread(target=self._work, args=(jobs,), daemon=True)
        self.th.start()
        atexit.register(self._end)     # the bench stopped (the settling run failed): no deck
                                       # starts, and the running one ends before the bench does

    def after(self, value):
        """Start the decks (if not yet started) and hand value back."""
        self.go.set()
        return value

    def _end(self):
        self.stop.set()
        self.go.set()
        self.th.join()

    def _work(self, jobs):
        try:
            self.res["exe"] = build(self.ctx.path("agree", "obj", "x")[:-2])
            self.go.wait()
            self.res["decks"] = run_jobs(self.ctx, jobs, self.stop)
        except BaseException as e:     # handed to compare(), in the bench's thread
            self.res["error"] = e
        self.res["minutes"] = (time.time() - self.t0) / 60

    def compare(self, s, tag=""):
        self.go.set()
        self.th.join()
        if "error" in self.res:
            raise self.res["error"]
        path = params(self.ctx, self.vco, self.res["decks"], self.fin, self.commit)
        pre = tag + "_" if tag else ""
        show(f"{pre}step_params_minutes", self.res["minutes"])   # from the bench's start
        pm, b, v, fc, load = margin_over_range(path)
        p = model.loop_gain.read_params(path)
        print(f"loop: {pre}pm_range_min_deg: the model's open-loop gain (model/loop_gain.py) from "
              f"{path}, least over every band and table point within 2.34-2.46 GHz: band {b}, "
              f"vctrl {v:.2f} V, bandwidth {fc / 1e6:.3f} MHz, varactors {load * 1e12:.3f} pF "
              f"beside C3 {p['c3'] * 1e12:.3f} pF", flush=True)
        show(f"{pre}pm_range_min_deg", pm)
        show(f"{pre}model_c3_pf", p["c3"] * 1e12)
        for k in ("cvar_0v4", "cvar_mid", "cvar_1v3"):
            show(f"{pre}model_{k}_pf", p[k] * 1e12)
        return compare(self.ctx.dir, self.ctx.corner, self.res["exe"], path, s["step"], tag,
                       f"loop bench at commit {self.commit}")


def from_folder(folder, vdd=None):
    """A settling run's facts from its folder (settle/ or full/): the deck (NAME.sp) gives the
    band, the preset and the first compared edge, its log the cycles it ran, its waveform the
    phase errors (loop.settle_cycles, as the bench reads them)."""
    name = os.path.basename(os.path.normpath(folder))
    sp, log, txt = (os.path.join(folder, f"{name}.{e}") for e in ("sp", "log", "txt"))
    for f in (sp, log, txt):
        if not os.path.exists(f):
            raise BenchError(f"no {f}")
    deck = open(sp).read()
    m = re.search(r"^\* lavssc \S+ at (\S+)$", deck, re.M)
    if not m:
        raise BenchError(f"{sp}: no title line naming the corner")
    corner = m.group(1)
    if vdd is None:
        mv = re.search(r"_(\d)v(\d\d)$", corner)
        if not mv:
            raise BenchError(f"{sp}: the corner {corner} names no supply")
        vdd = int(mv.group(1)) + int(mv.group(2)) / 100
    bits = []
    for i in range(3):
        mb = re.search(rf"^Vb{i} b{i} 0 (\S+)$", deck, re.M)
        if not mb or mb.group(1) not in ("{vdd}", "0"):
            raise BenchError(f"{sp}: no band bit b{i}")
        bits.append(mb.group(1) == "{vdd}")
    band = sum(1 << i for i, b in enumerate(bits) if b)
    mi = re.search(r"^\.ic v\(vcp\)=(\S+) v\(vctrl\)=(\S+)$", deck, re.M)
    if not mi or mi.group(1) != mi.group(2):
        raise BenchError(f"{sp}: no preset .ic with vcp = vctrl")
    vctrl0 = float(mi.group(1))
    mt = re.search(r"^let tn = (\S+)$", deck, re.M)
    if not mt:
        raise BenchError(f"{sp}: no first stop (let tn = ...): not a settling deck")
    t_first = float(mt.group(1)) - T / 2
    ms = re.search(r"^settle_stop_cycles\s*=\s*(\S+)", open(log).read(), re.M)
    if not ms:
        raise BenchError(f"{log}: no settle_stop_cycles")
    n = int(round(float(ms.group(1))))
    d = loop.load(txt)
    t = d["time"]
    _, _, _, _, pe = loop.settle_cycles(t, d, vdd, t_first, T, n)
    return {"name": name, "corner": corner, "vdd": vdd, "band": band, "vctrl0": vctrl0,
            "t_first": t_first, "pe": pe, "whole": whole_cycles(t[-1], t_first, n)}


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("--run", required=True, help="a settling run's folder (settle/ or full/)")
    ap.add_argument("--params", help="the model's parameter file at that corner")
    ap.add_argument("--out", help="where agree/ goes (default: the run's folder's parent)")
    ap.add_argument("--label", help="the run, as the plot names it (default: this commit and the "
                    "folder)")
    a = ap.parse_args(argv)
    run = os.path.abspath(a.run)
    st = from_folder(run)
    base = os.path.abspath(a.out) if a.out else os.path.dirname(run)
    par = a.params or os.path.join(os.path.dirname(run), "agree",
                                   f"model_params_{st['corner']}.txt")
    if not os.path.exists(par):
        raise BenchError(f"no parameter file {par} (--params)")
    exe = build(os.path.join(base, "agree", "obj"))
    print(f"loop: the {st['name']} run in {run}", flush=True)
    label = a.label or f"rerun at commit {div_part._commit(ROOT)} on {run}"
    compare(base, st["corner"], exe, os.path.abspath(par), st,
            "full" if st["name"] == "full" else "", label)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as e:
        print(f"bench error: {e}", file=sys.stderr, flush=True)
        sys.exit(1)
