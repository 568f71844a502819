"""Model part of the blocks bench (issue 8, items 2 and 3): the real-number model of lavssc
(model/lavssc_model.sv around the logic, lavssc_ctrl, under Verilator) with its parameters from
this corner's parts, and the model's rows.

Parameters, written to DIR/model/model_params_<corner>.txt (first line: its generator and run):
  vco table, varactors' load   prev["vco"]: table, vco_cvar_0v4_ff, vco_cvar_mid_ff, vco_cvar_1v3_ff
  r_cal                        prev["cal"]: cal_rout_ohm (the forcing impedance in cal, DR-3)
  r1 c1 c2 r3 c3               deck model_lpf: each device line of circuits/lpf.spice alone at
                               this corner, R from the operating point with 1 V across, C from an
                               AC run at 1 MHz; the same deck drives the whole lpf with an AC
                               current into vcp, and lpf_model_err_pct is the largest error of the
                               model's impedance (model/loop_gain.py, the three node equations) at
                               10 kHz to 30 MHz against it
  cw_vcp cw_vctrl              circuits/pll.spice's wire loads on vcp and vctrl (Cwvcp, Cwvctrl)
  i_up_CODE i_dn_CODE, pump    deck pump_dc of benches/parts/pump.py (the real bias into the
                               pump, vcp held by a source): up and dn at vdd/2 at every code, and
                               code 01 over vcp 0.40-1.30 V as a table relative to vdd/2
  t_rst t_refd t_divd          deck pump_pfd of benches/parts/pump.py (the pfd driving the real
                               pump): the both-high overlap on coincident edges, ref to refd and
                               div to divd
  t_dz                         deck model_dz: pfd + pump (real bias, code 01) + lpf with the
                               varactors' load at vdd/2, div offset from ref by each of OFFSETS_PS
                               for N_HOLD cycles: the least |offset| from which every larger one's
                               charge has the offset's sign (benches/parts/pump.py's rule)
  t_mmd                        deck model_div: the MMD on the tank of benches/parts/div.py
                               (its deck builder and its tank from the vco part), N = 24 at
                               2.4 GHz; div's rising edge after the tank's rising crossing that
                               ends the period, traced back through the chain's nodes (cml23's
                               F0, cml2cmos_hi's c1, the tspc23 outputs c2, c3, f3), each stage
                               from the last crossing of its input before its own edge
The model (mk/model.mk, built in DIR/model/obj) runs twice, each from reset, by counts of
reference cycles: spread off until lock (LOCK_MAX at most) and AFTER cycles more; spread on,
the same. Figures, each printed after a line saying that the model made it:
  lock_time_us      spread-off run: reset's release to lock rising
  loop_bw_mhz, phase_margin_deg  model/loop_gain.py's open-loop gain from the same parameter
                    file at the band and vctrl where the spread-off run locked, N = 24, icp 01
  ssc_spread_pct    spread-on run, the output frequency over each reference cycle, averaged over
                    SMOOTH cycles, over the TWO_PERIODS cycles after SKIP: 100 (max - min) / max
  ssc_rate_khz      the same: one over twice the mean time between the crossings of its mean
                    (with a hysteresis of a quarter of its swing)
  ssc_peak_drop_db  the output's spectrum in a 1 MHz resolution bandwidth (Gaussian), from the
                    VCO's phase at every reference edge over the same cycles: its peak with spread
                    off over its peak with spread on
and beside them the locked band and vctrl, Icp, Kvco, the loop delay, vctrl's excursion while
spreading, and the parameters. Plots: DIR/model/lock_<corner>.png, DIR/model/ssc_<corner>.png.
"""
import math
import os
import re
import subprocess
import sys
import threading

import numpy as np

from spice import BenchError, pfd_pump_loads, run_many, show
from parts import pump as pump_part
from parts import div as div_part

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(
    os.path.abspath(__file__)))), "model"))
import loop_gain  # noqa: E402

F_REF = 100e6
LOCK_MAX = 4000           # reference cycles from reset's release before lock must have risen
SKIP = 400                # cycles after lock before the spread's two periods are taken
TWO_PERIODS = 6400        # two spread periods of 3,200 reference cycles
AFTER = SKIP + TWO_PERIODS + 200
SMOOTH = 32               # reference cycles averaged for the output frequency
RBW = 1e6                 # resolution bandwidth of the spectrum, Hz
OFFSETS_PS = [0, 2, -2, 5, -5, 10, -10, 20, -20, 50, -50, 200, -200]
N_HOLD = 2                # cycles at each offset; the last one is measured
N_WARM = 3                # cycles at offset 0 after the PFD's enable
T_REF = 1 / F_REF
T_FIRST = 5e-9
LPF_DEVICES = ("XR1", "XC1", "XC2", "XR3", "XC3")
LPF_FREQS = (1e4, 1e5, 1e6, 3e6, 1e7, 3e7)
ICP_CODES = ("00", "01", "10", "11")


# ---------------------------------------------------------------------------------------------
# decks

def lpf_devices(ctx):
    """{XR1: (kind, line with its nodes moved to a_NAME and 0)} from circuits/lpf.spice."""
    path = os.path.join(ctx.root, "circuits", "lpf.spice")
    out = {}
    with open(path) as f:
        for line in f:
            tok = line.split("$")[0].split()
            if not tok or tok[0].upper() not in LPF_DEVICES:
                continue
            k = next((i for i, t in enumerate(tok) if t.startswith("sky130_fd_pr__")), None)
            if k is None:
                raise BenchError(f"{path}: {tok[0]} names no kit device")
            nodes = [f"a_{tok[0].lower()}"] + ["0"] * (k - 2)
            kind = "r" if "res_" in tok[k] else "c"
            out[tok[0].upper()] = (kind, " ".join([tok[0] + "m"] + nodes + tok[k:]))
    missing = [d for d in LPF_DEVICES if d not in out]
    if missing:
        raise BenchError(f"{path}: no device line for {', '.join(missing)}")
    return out


def lpf_deck(ctx):
    devs = lpf_devices(ctx)
    lines, meas = [], []
    for name, (kind, line) in devs.items():
        n = name.lower()
        lines += [f"* {name} of circuits/lpf.spice, alone", line,
                  f"V{n} a_{n} 0 dc {1 if kind == 'r' else 0} ac 1"]
        if kind == "r":
            meas.append(f'let r_{n} = 1 / abs(i(v{n}))\necho "{n}_val = $&r_{n}"')
    ac = [f"let c_{n} = abs(imag(i(v{n}))) / 6.283185307e6\necho \"{n}_val = $&c_{n}\""
          for n, (k, _) in ((d.lower(), devs[d]) for d in devs) if k == "c"]
    zl = []
    for j, f in enumerate(LPF_FREQS):
        zl.append(f"ac lin 1 {f:g} {f:g}")
        zl.append(f"let zr{j} = real(v(vctrl))\nlet zi{j} = imag(v(vctrl))\n"
                  f'echo "zr{j} = $&zr{j}"\necho "zi{j} = $&zi{j}"')
    body = f"""* the filter's devices at this corner, each alone, and the whole filter's transimpedance
{chr(10).join(lines)}
* the whole filter, 1 A of AC current into vcp; vctrl unloaded
Xf 0 vcp vctrl lpf
Iin 0 vcp dc 0 ac 1
Rdc vcp 0 1e12
.control
op
{chr(10).join(meas)}
ac lin 1 1e6 1e6
{chr(10).join(ac)}
{chr(10).join(zl)}
.endc"""
    expect = [f"{d.lower()}_val" for d in LPF_DEVICES] + \
        [f"z{c}{j}" for j in range(len(LPF_FREQS)) for c in "ri"]
    return ("model_lpf", body, expect, ())


def dz_deck(ctx):
    """pfd + pump (code 01, real bias) + lpf + the varactors at vdd/2; div offset from ref."""
    v = ctx.vdd
    e = 30e-12
    offs = [0.0] * N_WARM + [o * 1e-12 for o in OFFSETS_PS for _ in range(N_HOLD)]
    pr, pv = [(0, 0)], [(0, 0)]
    for k, o in enumerate(offs):
        t = T_FIRST + k * T_REF
        pr += [(t, 0), (t + e, v), (t + T_REF / 2, v), (t + T_REF / 2 + e, 0)]
        pv += [(t + o, 0), (t + o + e, v), (t + o + T_REF / 2, v), (t + o + T_REF / 2 + e, 0)]
    meas = []
    for j in range(len(OFFSETS_PS)):
        t = T_FIRST + (N_WARM + j * N_HOLD + N_HOLD - 1) * T_REF
        meas.append(f"meas tran q{j} integ i(vm) from={t - 2e-9:g} to={t - 2e-9 + T_REF:g}")
    tstop = T_FIRST + len(offs) * T_REF - 2e-9
    drv = []
    for s in ("r", "d"):
        drv += [f"XP1{s} {s}1 {s}0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 $ first inverter",
                f"XN1{s} {s}1 {s}0 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $ first inverter",
                f"XP2{s} {s}2 {s}1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 $ output inverter",
                f"XN2{s} {s}2 {s}1 0 0 sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 $ output inverter"]
    body = f"""* dead zone at vcp = vdd/2: pfd, pump (code 01, real bias), filter, varactors' load
Vdd vdd 0 {v}
{pump_part._bias_lines()}
Ven en 0 PWL(0 0 3n 0 3.05n {v})
Vrs r0 0 {pump_part._pwl(pr)}
Vds d0 0 {pump_part._pwl(pv)}
* ref and div through a CMOS inverter pair each (r2 = ref, d2 = div), as in the pump bench
{chr(10).join(drv)}
Xp vdd 0 en r2 d2 up upb dn dnb refd divd upl dnl pfd
Crd refd 0 25f
Cdd divd 0 25f
Cul upl 0 25f
Cdl dnl 0 25f
Xcp vdd 0 up upb dn dnb 0 ibcp vdd 0 vcpp cp
Vm vcpp vcp 0
Xf 0 vcp vctrl lpf
Cvar vctrl 0 {{cvar}}
.ic v(vcp)={v / 2} v(xf.nz)={v / 2} v(vctrl)={v / 2}
.option method=trap chgtol=1e-16
.control
tran 5p {tstop:g} 0 20p
{chr(10).join(meas)}
.endc"""
    return body, [f"q{j}" for j in range(len(OFFSETS_PS))]


def div_deck(ctx, prev):
    """The MMD on div.py's tank at 2.4 GHz, N = 24, its chain's nodes written to chain.txt."""
    tank, _, _ = div_part.tank_of(prev)
    fin = 2.4e9
    T = 1 / fin
    body = div_part.deck(fin, tank, ctx.vdd, [(0.0, 24)], (3 + 0.6) * 24 * T + 2 * T)
    chain = ("set wr_singlescale\n"
             "let vtank = v(clkp) - v(clkn)\nlet vf0 = v(x1.f0p) - v(x1.f0n)\n"
             "wrdata chain.txt vtank vf0 v(x1.c1) v(x1.c2) v(x1.c3) v(x1.f3) v(div)\n")
    if "wrdata div.txt v(div)\n" not in body:
        raise BenchError("benches/parts/div.py's deck no longer writes div.txt as the model part expects")
    body = body.replace("wrdata div.txt v(div)\n", "wrdata div.txt v(div)\n" + chain)
    return ("model_div", body, div_part.EXPECT, [div_part.MMD]), fin


def crossings(t, y, th, rising=None):
    """Times where y crosses th (linear between points); rising True/False/None (both)."""
    a, b = y[:-1] - th, y[1:] - th
    m = (a < 0) & (b >= 0) if rising is True else (a >= 0) & (b < 0) if rising is False \
        else ((a < 0) & (b >= 0)) | ((a >= 0) & (b < 0))
    k = np.where(m)[0]
    return t[k] + (-a[k]) / (b[k] - a[k]) * (t[k + 1] - t[k])


def mmd_delay(ctx, fin):
    """div's rising edge after the tank's crossing that makes it, through the chain's nodes."""
    path = os.path.join(ctx.dir, "model_div", "chain.txt")
    if not os.path.exists(path):
        raise BenchError("model_div: ngspice wrote no chain.txt")
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] < 8 or d.shape[0] < 100:
        raise BenchError("model_div: chain.txt holds no waveforms")
    t = d[:, 0]
    h = ctx.vdd / 2
    sig = [("tank", d[:, 1], 0.0), ("f0", d[:, 2], 0.0), ("c1", d[:, 3], h), ("c2", d[:, 4], h),
           ("c3", d[:, 5], h), ("f3", d[:, 6], h)]
    ediv = crossings(t, d[:, 7], h, True)
    if len(ediv) < 3:
        raise BenchError(f"model_div: {len(ediv)} rising edges of div, 3 needed")
    totals, stages = [], None
    for e in ediv[-2:]:
        te, st = e, []
        for name, y, th in reversed(sig):
            c = crossings(t, y, th, True if name == "tank" else None)
            c = c[c < te]
            if not len(c):
                raise BenchError(f"model_div: no crossing of {name} before div's edge at {e * 1e9:.3f} ns")
            st.append((name, te - c[-1]))
            te = c[-1]
        totals.append(e - te)
        stages = st
    if max(totals) - min(totals) > 0.1 / fin:
        raise BenchError(f"model_div: the chain's delay differs between div's last two edges "
                         f"({totals[0] * 1e12:.1f}, {totals[1] * 1e12:.1f} ps)")
    print("model: divider chain at 2.4 GHz, N = 24 (deck model_div), each stage from its input's "
          "last crossing: " + ", ".join(f"from {n} {x * 1e12:.1f} ps" for n, x in reversed(stages)),
          flush=True)
    return float(np.mean(totals))


# ---------------------------------------------------------------------------------------------
# the parameter file

def wire_loads(ctx):
    path = os.path.join(ctx.root, "circuits", "pll.spice")
    out = {}
    with open(path) as f:
        for line in f:
            tok = line.split()
            if tok and tok[0] in ("Cwvcp", "Cwvctrl"):
                out[tok[0]] = _value(tok[3], path)
    if set(out) != {"Cwvcp", "Cwvctrl"}:
        raise BenchError(f"{path}: no wire load Cwvcp or Cwvctrl, which the model takes")
    return out["Cwvcp"], out["Cwvctrl"]


def _value(s, where):
    m = re.match(r"^([0-9.eE+-]+)([fpnum]?)$", s)
    if not m:
        raise BenchError(f"{where}: cannot read the value {s}")
    return float(m.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[m.group(2)]


def need(prev, part, keys):
    d = prev.get(part)
    if not d:
        raise BenchError(f"the {part} part has not run before the model part (bench.py's BLOCKS)")
    miss = [k for k in keys if k not in d]
    if miss:
        raise BenchError(f"the {part} part gave no {', '.join(miss)}")
    return d


def pump_pfd_params(ctx, p, r_pump, r_pfd, r_dz):
    """Into p: the pump's up and dn currents at every code (deck pump_dc, at vdd/2), the PFD's
    reset overlap on coincident edges and its delay lines (pump_pfd), and the dead zone (model_dz).
    Returns the pump table's rows (vcp, up and dn relative to vdd/2) and the dead zone deck's
    charges, one per OFFSETS_PS. The blocks bench's model part and the loop bench's comparison
    (benches/parts/agree.py) both build their parameter files with it."""
    nl = len(pump_part.VCP_LEVELS)
    iup = [r_pump[f"iup{k}"] for k in range(11)]
    idn = [-r_pump[f"idn{k}"] for k in range(11)]
    if min(iup + idn) <= 0:
        raise BenchError("pump_dc: a pump current has the wrong sign or is zero")
    cur = {"01": (iup[nl], idn[nl])}
    for j, c in enumerate(("00", "10", "11")):
        cur[c] = (iup[nl + 1 + j], idn[nl + 1 + j])
    for c in ICP_CODES:
        p[f"i_up_{c}"], p[f"i_dn_{c}"] = cur[c]
    prow = sorted([(v, iup[k] / iup[nl], idn[k] / idn[nl]) for k, v in enumerate(pump_part.VCP_LEVELS)]
                  + [(ctx.vdd / 2, 1.0, 1.0)])
    ov = min(r_pfd["tu_f"], r_pfd["td_f"]) - max(r_pfd["tu_r"], r_pfd["td_r"])
    if not ov > 0:
        raise BenchError(f"pump_pfd: up and dn do not overlap on coincident edges ({ov * 1e12:.1f} ps)")
    p.update(t_rst=ov, t_refd=r_pfd["refd_d"], t_divd=r_pfd["divd_d"])
    qs = [r_dz[f"q{j}"] for j in range(len(OFFSETS_PS))]
    p["t_dz"] = pump_part._dead_zone(OFFSETS_PS, qs) * 1e-12
    return prow, qs


def write_params(ctx, path, p, table, sources):
    with open(path, "w") as f:
        f.write(f"# lavssc model parameters, written by benches/parts/model.py (blocks bench, model "
                f"part) at {ctx.corner}, run folder {ctx.dir}, commit {div_part._commit(ctx.root)}\n")
        for line in sources:
            f.write(f"# {line}\n")
        f.write(f"corner {ctx.corner}\n")
        for k, v in p.items():
            f.write(f"{k} {v:.9g}\n")
        f.write("# pump VCP G_UP G_DN: code 01's up and dn currents over vcp, relative to vdd/2\n")
        for v, gu, gd in table["pump"]:
            f.write(f"pump {v:.4f} {gu:.6f} {gd:.6f}\n")
        f.write("# vco BAND VCTRL F_HZ: the vco part's tuning table\n")
        for b in sorted(table["vco"]):
            for v, fr in table["vco"][b]:
                f.write(f"vco {b} {v:.4f} {fr:.6e}\n")


# ---------------------------------------------------------------------------------------------
# the model's runs

def build(ctx):
    """Verilator build of the model in DIR/model/obj (mk/model.mk), at the bench's own priority
    (niced further, to 19, it starved behind the bench's own ngspice while the model and noise
    parts waited on it; the loop bench's build did the same: failure note "agree: the model's
    build, niced, held the loop bench after its runs had ended"); returns (binary, logic files,
    log) or raises."""
    obj = ctx.path("model", "obj", "x")[:-2]
    logic = subprocess.run(["make", "-s", "-f", "mk/model.mk", f"MODEL_OBJ={obj}", "model-logic"],
                           cwd=ctx.root, capture_output=True, text=True)
    if logic.returncode:
        raise BenchError(f"mk/model.mk model-logic failed: {logic.stderr.strip()}")
    log = os.path.join(obj, "build.log")
    with open(log, "w") as f:
        r = subprocess.run(["make", "-f", "mk/model.mk", f"MODEL_OBJ={obj}", "model"], cwd=ctx.root, stdout=f, stderr=subprocess.STDOUT)
    exe = os.path.join(obj, "Vlavssc_model_run")
    if r.returncode or not os.path.exists(exe):
        raise BenchError(f"the model's Verilator build failed (log {log})")
    return exe, logic.stdout.split(), log


def run_model(ctx, exe, params, tag, spread):
    trace = ctx.path("model", f"trace_{tag}.txt")
    r = subprocess.run([exe, f"+params={params}", f"+trace={trace}", f"+lock_max={LOCK_MAX}",
                        f"+after={AFTER}", f"+spread={spread}"], cwd=os.path.dirname(trace),
                       capture_output=True, text=True, timeout=600)
    with open(ctx.path("model", f"run_{tag}.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode:
        raise BenchError(f"the model's {tag} run failed (exit {r.returncode}): "
                         f"{(r.stdout + r.stderr).strip().splitlines()[-3:]}")
    figs = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^(\w+) = (-?[0-9.eE+-]+)$", line.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
    for k in ("reset_k", "lock_cycles", "lock_band", "lock_vctrl_v", "cal_fail"):
        if k not in figs:
            raise BenchError(f"the model's {tag} run printed no {k}")
    d = np.loadtxt(trace)
    if d.ndim != 2 or d.shape[1] != 10:
        raise BenchError(f"the model's {tag} run wrote no trace")
    return figs, d


def window(figs, d, tag):
    """The TWO_PERIODS + 1 reference edges from SKIP cycles after lock."""
    k0 = int(figs["reset_k"] + figs["lock_cycles"] + SKIP)
    sel = (d[:, 0] >= k0) & (d[:, 0] <= k0 + TWO_PERIODS)
    w = d[sel]
    if len(w) != TWO_PERIODS + 1:
        raise BenchError(f"the model's {tag} run gave {len(w)} reference edges after lock, "
                         f"{TWO_PERIODS + 1} needed")
    return w


def smoothed_f(w):
    f = np.diff(w[:, 2]) / np.diff(w[:, 1])
    return np.convolve(f, np.ones(SMOOTH) / SMOOTH, "valid"), w[:-1, 1][SMOOTH // 2:][:len(f) - SMOOTH + 1]


def ssc_rate(t, f):
    """One over twice the mean time between the crossings of the midrange, (max + min) / 2
    (hysteresis: a quarter of the swing on either side decides that a crossing has happened).
    The midrange is the triangle's middle whatever part of a period the window holds; the mean is
    that only for whole periods, and pulled the rate toward the window's own 31.25 kHz (failure
    note "model: the spread rate crossed its window's mean")."""
    m = 0.5 * (f.max() + f.min())
    hys = (f.max() - f.min()) / 4
    state, last, xs = None, None, []
    for k in range(1, len(f)):
        if (f[k - 1] - m) * (f[k] - m) <= 0 and f[k] != f[k - 1]:
            last = t[k - 1] + (m - f[k - 1]) / (f[k] - f[k - 1]) * (t[k] - t[k - 1])
        s = 1 if f[k] > m + hys else -1 if f[k] < m - hys else None
        if s is not None and s != state:
            if state is not None and last is not None:
                xs.append(last)
            state = s
    if len(xs) < 3:
        raise BenchError(f"the spread run's frequency crossed its midrange {len(xs)} times in two "
                         "spread periods: no triangle")
    return 1 / (2 * float(np.mean(np.diff(xs)))), len(xs)


def rbw_peak(w, fc):
    """Peak of the output's spectrum in a Gaussian 1 MHz resolution bandwidth, relative to the
    whole power: the complex envelope exp(j 2 pi (cycles - fc t)) at every reference edge."""
    t = w[:, 1] - w[0, 1]
    ph = (w[:, 2] - w[0, 2]) - fc * t
    z = np.exp(2j * np.pi * ph)
    n = len(z)
    win = np.hanning(n)
    spec = np.fft.fftshift(np.fft.fft(z * win))
    pw = np.abs(spec) ** 2 / (n * np.sum(win ** 2))          # sums to the mean power (1)
    fr = np.fft.fftshift(np.fft.fftfreq(n, d=T_REF))
    sigma = RBW / (2 * math.sqrt(2 * math.log(2)))           # -3 dB at +/- RBW / 2 (power)
    centres = np.arange(-20e6, 20e6, 50e3)
    seen = [float(np.sum(pw * np.exp(-0.5 * ((fr - c) / sigma) ** 2))) for c in centres]
    k = int(np.argmax(seen))
    return seen[k], centres[k], fr, pw


# ---------------------------------------------------------------------------------------------

def plot(ctx, lock_d, lock_figs, w_on, t_on, f_on, spec_on, spec_off):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    # lock transient from reset
    d = lock_d[lock_d[:, 0] >= lock_figs["reset_k"]]
    t = (d[:, 1] - d[0, 1]) * 1e6
    f = np.diff(d[:, 2]) / np.diff(d[:, 1])
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    ax[0].plot(t[1:], f / 1e9, lw=0.6)
    ax[0].set_ylabel("VCO f (GHz), per ref cycle")
    ax[0].set_ylim(2.2, 2.6)
    ax[1].plot(t, d[:, 3], lw=0.8, label="vctrl")
    ax[1].plot(t, d[:, 4], lw=0.5, label="vcp")
    ax[1].set_ylabel("V")
    ax[1].set_xlabel("time from reset's release (us)")
    tl = lock_figs["lock_cycles"] * T_REF * 1e6
    for a in ax:
        a.axvline(tl, color="k", lw=0.5, ls="--")
        a.set_xlim(0, tl + 5)
        a.grid(True, lw=0.3)
    ax[1].legend(fontsize=7)
    ax[0].set_title(f"model: lock from reset, spread off, {ctx.corner} (lock at {tl:.2f} us)",
                    fontsize=9)
    fig.tight_layout()
    p1 = ctx.path("model", f"lock_{ctx.corner}.png")
    fig.savefig(p1)
    plt.close(fig)
    # spread profile and spectra
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100)
    ax[0].plot((t_on - t_on[0]) * 1e6, f_on / 1e9, lw=0.8)
    ax[0].set_xlabel("time (us)")
    ax[0].set_ylabel(f"f (GHz), {SMOOTH}-cycle mean")
    ax[0].grid(True, lw=0.3)
    for (fr, pw), lab in ((spec_off, "spread off"), (spec_on, "spread on")):
        ax[1].plot(fr / 1e6, 10 * np.log10(np.maximum(pw, 1e-12)), lw=0.5, label=lab)
    ax[1].set_xlim(-20, 10)
    ax[1].set_ylim(-80, 3)
    ax[1].set_xlabel("offset from 2.400 GHz (MHz)")
    ax[1].set_ylabel("dB, per 15.6 kHz bin")
    ax[1].legend(fontsize=7)
    ax[1].grid(True, lw=0.3)
    ax[0].set_title(f"model: spread on, two periods, {ctx.corner}", fontsize=9)
    fig.tight_layout()
    p2 = ctx.path("model", f"ssc_{ctx.corner}.png")
    fig.savefig(p2)
    plt.close(fig)
    return p1, p2


def measure(ctx, prev):
    vco = need(prev, "vco", ("table", "vco_cvar_0v4_ff", "vco_cvar_mid_ff", "vco_cvar_1v3_ff"))
    cal = need(prev, "cal", ("cal_rout_ohm",))
    cw_vcp, cw_vctrl = wire_loads(ctx)

    # the Verilator build runs beside the decks (it uses no ngspice)
    built = {}

    def _build():
        try:
            built["r"] = build(ctx)
        except BenchError as e:
            built["e"] = e
    th = threading.Thread(target=_build)
    th.start()

    pump_body, levels, codes = pump_part._pump_deck(ctx, pump_part._r1_line(ctx))
    dz_body, dz_expect = dz_deck(ctx)
    cvar_mid = vco["vco_cvar_mid_ff"] * 1e-15
    dz_body = dz_body.replace("{cvar}", f"{cvar_mid:.4e}")
    div_job, fin = div_deck(ctx, prev)
    jobs = [lpf_deck(ctx),
            ("pump_dc", pump_body, [f"iup{k}" for k in range(11)] + [f"idn{k}" for k in range(11)]
             + ["ir1", "ivcp_idle"], ()),
            ("pump_pfd", pump_part._pfd_deck(ctx),
             ["tu_r", "td_r", "tu_f", "td_f", "refd_d", "divd_d", "ipfd"], ()),
            ("model_dz", dz_body, dz_expect, ()),
            div_job]
    try:
        r_lpf, r_pump, r_pfd, r_dz, _ = run_many(ctx, jobs)
    finally:
        th.join()
    if "e" in built:
        raise built["e"]
    exe, logic, _ = built["r"]

    # the filter
    vals = {d: r_lpf[f"{d.lower()}_val"] for d in LPF_DEVICES}
    p = {"vdd": ctx.vdd, "f_ref": F_REF, "r1": vals["XR1"], "c1": vals["XC1"], "c2": vals["XC2"],
         "r3": vals["XR3"], "c3": vals["XC3"], "cw_vcp": cw_vcp, "cw_vctrl": cw_vctrl,
         "r_cal": cal["cal_rout_ohm"],
         "cvar_0v4": vco["vco_cvar_0v4_ff"] * 1e-15, "cvar_mid": cvar_mid,
         "cvar_1v3": vco["vco_cvar_1v3_ff"] * 1e-15}
    for k, x in vals.items():
        if not x > 0:
            raise BenchError(f"model_lpf: {k} measured as {x}")
    bare = dict(p, cw_vcp=0.0, cw_vctrl=0.0, cvar_0v4=0.0, cvar_mid=0.0, cvar_1v3=0.0)
    err = 0.0
    for j, f in enumerate(LPF_FREQS):
        zs = complex(r_lpf[f"zr{j}"], r_lpf[f"zi{j}"])
        zm = loop_gain.z_filter(bare, 2j * math.pi * f, ctx.vdd / 2)
        err = max(err, 100 * abs(zm - zs) / abs(zs))

    # the pump, the PFD and the dead zone
    prow, qs = pump_pfd_params(ctx, p, r_pump, r_pfd, r_dz)
    _, q_gain = pump_part._fit([o * 1e-12 for o in OFFSETS_PS], qs)
    print("model: charge a cycle against div's offset at vdd/2 (deck model_dz): " + ", ".join(
        f"{o:+d} ps {q * 1e15:+.2f} fC" for o, q in zip(OFFSETS_PS, qs)), flush=True)

    # the divider
    p["t_mmd"] = mmd_delay(ctx, fin)

    table = {"pump": prow, "vco": {int(b): sorted(pts) for b, pts in vco["table"].items()}}
    params = ctx.path("model", f"model_params_{ctx.corner}.txt")
    if not any(os.path.basename(f) == "lavssc_ctrl.sv" and "/rtl/" in f for f in logic):
        raise BenchError("mk/model.mk's logic holds no rtl/lavssc_ctrl.sv: " + " ".join(logic))
    who = "model/lavssc_model.sv around the RTL (rtl/)"
    write_params(ctx, params, p, table, [
        "r1 c1 c2 r3 c3: circuits/lpf.spice's devices at this corner (deck model_lpf); cw_*: pll.spice",
        "i_up/i_dn per code, pump table: deck pump_dc (benches/parts/pump.py); t_rst t_refd t_divd: "
        "deck pump_pfd", "t_dz: deck model_dz; t_mmd: deck model_div; r_cal: the cal part; "
        "cvar_* and the vco table: the vco part"])

    # the model's runs
    f_lock, d_lock = run_model(ctx, exe, params, "spread_off", 0)
    f_ssc, d_ssc = run_model(ctx, exe, params, "spread_on", 1)
    for tag, fg in (("spread_off", f_lock), ("spread_on", f_ssc)):
        if fg["lock_cycles"] < 0:
            raise BenchError(f"the model's {tag} run did not lock within {LOCK_MAX} reference "
                             f"cycles of reset (cal_fail {int(fg['cal_fail'])}; trace "
                             f"{ctx.path('model', 'trace_' + tag + '.txt')})")
    band, vlock = int(f_lock["lock_band"]), f_lock["lock_vctrl_v"]
    fc, pm, icp, kv, delay = loop_gain.bandwidth_margin(loop_gain.read_params(params), band, vlock)
    w_on, w_off = window(f_ssc, d_ssc, "spread_on"), window(f_lock, d_lock, "spread_off")
    f_on, t_on = smoothed_f(w_on)
    spread = 100 * (f_on.max() - f_on.min()) / f_on.max()
    rate, nx = ssc_rate(t_on, f_on)
    pk_on, c_on, fr_on, pw_on = rbw_peak(w_on, 2.4e9)
    pk_off, c_off, fr_off, pw_off = rbw_peak(w_off, 2.4e9)
    drop = 10 * math.log10(pk_off / pk_on)
    f_off, _ = smoothed_f(w_off)

    print(f"model: the figures below were made by the model ({who}) from {params}", flush=True)
    for k in ("r1", "c1", "c2", "r3", "c3", "r_cal", "t_rst", "t_dz", "t_refd", "t_divd", "t_mmd"):
        show(f"model_{k}", p[k])
    show("model_icp_up_ua", p["i_up_01"] * 1e6)
    show("model_icp_dn_ua", p["i_dn_01"] * 1e6)
    show("model_dz_gain_ua", q_gain * 1e6)
    show("model_lpf_err_pct", err)
    print(f"model: lock_time_us: the model's spread-off run, reset's release to lock "
          f"({int(f_lock['lock_cycles'])} reference cycles)", flush=True)
    show("lock_time_us", f_lock["lock_cycles"] * T_REF * 1e6)
    show("model_lock_band", band)
    show("model_lock_vctrl_v", vlock)
    print(f"model: loop_bw_mhz and phase_margin_deg: the model's open-loop gain "
          f"(model/loop_gain.py) at band {band}, vctrl {vlock:.4f} V, N = 24, icp 01", flush=True)
    show("model_icp_ua", icp * 1e6)
    show("model_kvco_mhz_v", kv / 1e6)
    show("model_loop_delay_ns", delay * 1e9)
    show("loop_bw_mhz", fc / 1e6)
    show("phase_margin_deg", pm)
    print(f"model: ssc_spread_pct and ssc_rate_khz: the model's spread-on run, the output "
          f"frequency over {TWO_PERIODS} reference cycles ({SMOOTH}-cycle mean) from {SKIP} "
          f"cycles after lock; {nx} crossings of its mean", flush=True)
    show("model_ssc_fmax_ghz", f_on.max() / 1e9, "{:.6f}")
    show("model_ssc_fmin_ghz", f_on.min() / 1e9, "{:.6f}")
    show("model_ssc_vctrl_min_v", float(w_on[:, 3].min()))
    show("model_ssc_vctrl_max_v", float(w_on[:, 3].max()))
    show("model_spread_off_fdev_ppm", 1e6 * float(np.max(np.abs(f_off / 2.4e9 - 1))))
    show("ssc_spread_pct", spread)
    show("ssc_rate_khz", rate / 1e3)
    print(f"model: ssc_peak_drop_db: the model's output spectrum in a {RBW / 1e6:g} MHz "
          f"resolution bandwidth over the same cycles, peak spread off (at {c_off / 1e6:+.2f} MHz) "
          f"over peak spread on (at {c_on / 1e6:+.2f} MHz)", flush=True)
    show("ssc_peak_drop_db", drop)
    try:
        plot(ctx, d_lock, f_lock, w_on, t_on, f_on, (fr_on, pw_on), (fr_off, pw_off))
    except ImportError as e:
        raise BenchError(f"the model's plots need matplotlib: {e}")
    return {"loop_bw_mhz": fc / 1e6, "phase_margin_deg": pm, "lock_time_us": f_lock["lock_cycles"] * T_REF * 1e6,
            "ssc_spread_pct": spread, "ssc_rate_khz": rate / 1e3, "ssc_peak_drop_db": drop,
            "params": params, "band": band, "vctrl": vlock}
