"""Noise part of the blocks bench (issue 9, item 1): the decks of the noise budget, whose equations
are model/noise_budget.py's.

Decks (this corner's header; the VCO at the vco part's preset band and vctrl, with its loads of
benches/parts/vco.py; the loop at the model part's locked band and vctrl):
  noise_isf   one transient: start-up for N_START cycles, then N_KICK charge kicks of Q_KICK
              (a 2 x W_KICK triangle of current), N_PH a node on outp, outn and ct in turn, the
              k-th of a node at k / N_PH of a cycle past a whole number of cycles, kicks M_KICK
              cycles apart (all counted in cycles of the table's frequency there); then
              I_PUSH more into the tail node for N_PUSH cycles (the pushing); trap at STEPS
              steps a cycle. Writes the tank, tail, gate and bank nodes.
  noise_cv    the kit's varactor unit (vm = CV_M units) on a slow ramp: C_u(v) = i / (dv/dt).
  noise_vco   the VCO (its cell's devices, its internal gate and bank nodes brought out as ports,
              nothing else changed) on its coil, without the loads, frozen at each of N_OP points
              of the start-up's last cycle: outp, outn and ct held by sources at the cycle's
              voltages (the noise current into each through a 0 V source), gate and bank nodes
              held at DC only (10 H). At each point .noise of the ISF-weighted sum at f0, of the
              three held nodes' whole current at f0 and from 100 kHz to 100 MHz, and of the gates'
              frequency modulation sum K_g v_g from 100 kHz to 100 MHz. Default solver (KLU
              breaks .noise).
  noise_loop  the real bias into the pump (code 01), vcp held at the locked vctrl: the noise
              current with up and dn both on and both off; the filter (circuits/lpf.spice) with
              the wire loads and the varactors' load at vctrl, vcp open: the noise at vctrl.
Cost a corner: noise_isf is (N_START + 48 (M_KICK + 1/16) + M_KICK + 1 + N_PUSH) x STEPS =
(160 + 675 + 15 + 300) x 80 = 92,000 time steps, about 2.6 deck-minutes; noise_vco 64 .noise
analyses, about 0.5; noise_cv and noise_loop seconds (design runs: docs/runtimes.md, "Design runs of the noise budget").

Figures (each line says that they are estimates from the ISF and .noise):
  vco_pn_1m_dbc       the VCO alone at 1 MHz offset (stretch row), and its sources beside it
  rj_ps               100 kHz-50 MHz, spread off, at the output (the specification's row)
  noise_*             the ISF's size at each node, the sources at 1 MHz, the loop's parts of rj
Plot: DIR/noise/pn_<corner>.png, phase noise by source.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

from spice import BenchError, run_many, show, submit
from parts import pump as pump_part
from parts import vco as vco_part

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(
    os.path.abspath(__file__)))), "model"))
import loop_gain  # noqa: E402
import noise_budget as nb  # noqa: E402

NODES = ("outp", "outn", "ct")   # kicked nodes: the tank and the tail
N_PH = 16            # kicks a node, at k / N_PH of a cycle (48 in all)
SKIP = 8             # cycles after a kick left out of its fit (amplitude decays in about 3)
FIT = 6              # crossings on each side of a kick in its fit
M_KICK = SKIP + FIT  # cycles from one kick to the next
N_START = 160        # start-up cycles before the first kick (the gates settle in about 40 ns)
STEPS = 80           # time steps a cycle
Q_KICK = 20e-15      # charge of a kick: about 1 % of the tank's charge swing
W_KICK = 2e-12       # half the kick's base
N_OP = 16            # bias points over one cycle for .noise
I_PUSH = 90e-6       # pushing step into the tail node: 2 % of the tail's 4.4 mA (3 % of the 3 mA it was chosen for)
N_PUSH = 300         # cycles after it (the gates settle with about 40 ns, 100 cycles)
N_PUSH_FROM = 20     # the settling fitted from this cycle after the step
CV_M = 100           # varactor units in the C-V deck
CV_V0, CV_V1, CV_T = -1.6, 2.0, 400e-9   # its ramp: gate to well, from, to, over
C_COUPLE = 0.8e-12   # the gates' MIM coupling capacitor (vco.spice, 20 x 20 um at 2 fF/um2)
GATES = [f"g{s}_{g}" for g in "abcdef" for s in "pn"]
UNITS = {"a": 62, "b": 44, "c": 37, "d": 57, "e": 27, "f": 50}   # vco.spice, vm of each group
BANK = ["a0", "c0", "a1", "c1", "a2", "c2"]
HELD = GATES + BANK
LF = (1e5, 1e8, 5)   # .noise sweep for the low-frequency parts: from, to, points a decade
LOOP_F = (1e4, 1e8, 10)

# sources of the VCO, by device (the noise vectors' names, cell instance first)
VCO_GROUPS = [("pair", r"\.xm[12]\."), ("tail", r"\.xpt\."), ("tail filter", r"\.x(rf|pd)\."),
              ("coil", r"xcoil\."), ("varactor bias", r"\.x(rb[pn][a-f]|l[0-5]|v[pn][a-f])\."),
              ("bank", r"\.x(s[0-2]|r[0-2][ab]|i[0-2][np]|c[0-2][ab])\."),
              ("tank capacitors", r"\.x(fm[pn]|cfix|cc[pn][a-f]|cf)\.")]
LOOP_GROUPS = [("pump", r"xcp\."), ("bias", r"xb\.|xs[2-6]\."), ("filter", r"xf\.")]


def _f_of(table, band, v):
    pts = table[band]
    return loop_gain.interp(v, [a for a, _ in pts], [b for _, b in pts])


def kick_schedule(t0, period):
    """[(time, node)]: N_PH kicks a node, the nodes in turn; kick i at i (M_KICK + 1 / N_PH)
    cycles from t0, so that a node's N_PH kicks fall at k / N_PH of a cycle, k = 0 .. N_PH - 1."""
    return [(t0 + i * (M_KICK + 1 / N_PH) * period, NODES[i // N_PH])
            for i in range(len(NODES) * N_PH)]


def _pwl(times):
    pts = ["0 0"]
    for t in times:
        pts += [f"{t - W_KICK:.6e} 0", f"{t:.6e} {2 * Q_KICK / (2 * W_KICK):.6e}", f"{t + W_KICK:.6e} 0"]
    return "pwl(" + " ".join(pts) + ")"


def isf_deck(band, vctrl, f_est):
    T = 1 / f_est
    t0 = N_START * T
    kicks = kick_schedule(t0, T)
    t_push = kicks[-1][0] + (M_KICK + 1) * T
    tstop = t_push + N_PUSH * T
    src = [f"* charge kicks of {Q_KICK * 1e15:g} fC, {N_PH} a node"]
    for node in NODES:
        src.append(f"Ik{node} 0 {node} " + _pwl([t for t, n in kicks if n == node]))
    src.append(f"* pushing: {I_PUSH * 1e6:g} uA more into the tail node after the kicks")
    src.append(f"Ipush 0 ct pwl(0 0 {t_push:.6e} 0 {t_push + 50e-12:.6e} {I_PUSH:g})")
    probes = " ".join(["v(outp)", "v(outn)", "v(ct)"] + [f"v(xvco.{g})" for g in HELD])
    dt = T / STEPS
    body = vco_part._common(band, f"Vc vctrl 0 {vctrl:.6f}") + "\n".join(src) + f"""
.control
set num_threads=1
set wr_singlescale
tran {dt:.4e} {tstop:.6e} 0 {dt:.4e}
wrdata isf.txt {probes}
let npts = length(time)
echo "isf_points = $&npts"
.endc
"""
    return ("noise_isf", body, ["isf_points"], [vco_part.COIL]), kicks, T, t_push


def cv_deck():
    body = f"""* the kit's varactor: {CV_M} units of the VCO's W 2 / L 0.25, gate ramped, well at 0
Vg g 0 pwl(0 {CV_V0} {CV_T:g} {CV_V1})
Xu g 0 0 sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm={CV_M}
.control
set num_threads=1
tran 0.2n {CV_T:g} 0 0.2n
let cu = -i(vg) / ({(CV_V1 - CV_V0) / CV_T:.6e}) / {CV_M}
wrdata cv.txt cu
let npts = length(time)
echo "cv_points = $&npts"
.endc"""
    return ("noise_cv", body, ["cv_points"], ())


def vco_cell(ctx):
    """The vco cell's text from the netlist that signoff gives, as a cell vco_nz whose gate and
    bank nodes are ports too (the devices unchanged)."""
    with open(ctx.netlist) as f:
        text = f.read()
    m = re.search(r"(?ims)^\.subckt\s+vco\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", text)
    if not m:
        raise BenchError(f"{ctx.netlist} holds no cell vco")
    ports, inner = m.group(1).split(), m.group(2)
    if ports != ["vdd", "vss", "ib", "vctrl", "b0", "b1", "b2", "ct", "outp", "outn"]:
        raise BenchError(f"the vco cell's ports are {' '.join(ports)}, not what this part holds")
    for n in HELD:
        if not re.search(rf"(?m)^\S+(\s+\S+)*?\s{n}(\s|$)", inner):
            raise BenchError(f"the vco cell has no node {n}, which the noise deck holds")
    return (f".subckt vco_nz {' '.join(ports + HELD)}\n{inner}.ends vco_nz\n")


def op_points(ctx, rec, kicks, period):
    """N_OP points of the last whole cycle before the first kick: ({node: [v]}, theta)."""
    t = rec[:, 0]
    vd = rec[:, 1] - rec[:, 2]
    tc = nb.rising_zero(t, vd)
    tc = tc[tc < kicks[0][0] - W_KICK]
    if len(tc) < 3:
        raise BenchError("noise_isf: no whole cycle before the first kick")
    ta, tb = tc[-2], tc[-1]
    if abs((tb - ta) / period - 1) > 0.02:
        raise BenchError(f"noise_isf: the cycle before the kicks lasts {(tb - ta) * 1e12:.1f} ps "
                         f"against {period * 1e12:.1f} ps from the table")
    th = 2 * math.pi * np.arange(N_OP) / N_OP
    ts = ta + (tb - ta) * np.arange(N_OP) / N_OP
    names = ["outp", "outn", "ct"] + HELD
    return {n: np.interp(ts, t, rec[:, 1 + k]) for k, n in enumerate(names)}, th


def noise_vco_deck(ctx, band, vctrl, f0, ops, h_op, kg):
    """The frozen-bias deck; the analyses' files, in order, as [(name, file, points)]."""
    bits = [(band >> i) & 1 for i in range(3)]
    v = ops
    lines = [f"Vdd vdd 0 {ctx.vdd}", f"Vc vctrl 0 {vctrl:.6f}"]
    lines += [f"Vb{i} b{i} 0 {bits[i] * ctx.vdd}" for i in range(3)]
    lines += ["Iib ib 0 20u",
              "Xvco vdd 0 ib vctrl b0 b1 b2 ct outp outn " + " ".join(HELD) + " vco_nz",
              "Xcoil 0 outp outn ct coil",
              "* the tank and tail held at the cycle's voltages; noise current through Vm*"]
    for x, tag in (("outp", "p"), ("outn", "n"), ("ct", "c")):
        lines += [f"Vh{tag} h{tag} 0 dc {v[x][0]:.6f}", f"Vm{tag} h{tag} {x} 0",
                  f"H{tag} i{tag} 0 Vm{tag} 1", f"Vk{tag} k{tag} 0 dc 0"]
    lines.append("Bw w 0 V = v(ip)*v(kp) + v(in)*v(kn) + v(ic)*v(kc)")
    lines.append("* the whole current into the tank's three nodes (at low frequency: the pushing)")
    lines.append("Bt it 0 V = v(ip) + v(in) + v(ic)")
    lines.append("* gate and bank nodes held at their cycle's voltage at DC only")
    for g in HELD:
        lines += [f"Vh_{g} hs_{g} 0 dc {v[g][0]:.6f}", f"Lh_{g} hs_{g} {g} 10"]
    lines.append("* the gates' frequency modulation (Hz): sum K_g v_g")
    lines.append("Bfm fm 0 V = " + " + ".join(f"{kg[g]:.6e}*v({g})" for g in GATES))
    lines += ["* the analyses' input (unused: outputs only)", "Vnin nin 0 dc 0 ac 1",
              "Rnin nin 0 1 noisy=0"]
    ctl, files, a = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"], [], 0
    hf = f"lin 2 {f0:.6e} {f0 * 1.001:.6e} 1"
    lf = f"dec {LF[2]} {LF[0]:g} {LF[1]:g} 1"
    npl = int(round(LF[2] * math.log10(LF[1] / LF[0]))) + 1
    for j in range(N_OP):
        for x, tag in (("outp", "p"), ("outn", "n"), ("ct", "c")):
            ctl.append(f"alter vh{tag} dc = {v[x][j]:.6f}")
            ctl.append(f"alter vk{tag} dc = {h_op[x][j]:.6e}")
        for g in HELD:
            ctl.append(f"alter vh_{g} dc = {v[g][j]:.6f}")
        runs = [("w", "v(w)", hf, 2), ("hf_t", "v(it)", hf, 2), ("lf_t", "v(it)", lf, npl),
                ("fm", "v(fm)", lf, npl)]
        for name, out, sweep, npts in runs:
            fn = f"{name}_{j}.txt"
            ctl += [f"noise {out} vnin {sweep}", f"setplot noise{2 * a + 1}", f"wrdata {fn} all"]
            files.append(((name, j), fn, npts))
            a += 1
    ctl.append('echo "noise_vco_runs = %d"' % a)
    body = "\n".join(lines) + "\n.control\n" + "\n".join(ctl) + "\n.endc"
    return ("noise_vco", vco_cell(ctx) + body, ["noise_vco_runs"], [vco_part.COIL]), files


def noise_loop_deck(ctx, p, vlock):
    v = ctx.vdd
    cvar = loop_gain.cvar(p, vlock)
    sweep = f"dec {LOOP_F[2]} {LOOP_F[0]:g} {LOOP_F[1]:g} 1"
    body = f"""Vdd vdd 0 {v}
{pump_part._bias_lines()}
* the pump, code 01, up and dn both on (the reset overlap); vcp held at the locked vctrl
Vup up 0 dc {v}
Vupb upb 0 dc 0
Vdn dn 0 dc {v}
Vdnb dnb 0 dc 0
Vi0 icp0 0 {v}
Vi1 icp1 0 0
Vcal cal 0 0
Vhv hv 0 dc {vlock:.6f}
Vmv hv vcp 0
Xcp vdd 0 up upb dn dnb cal ibcp icp0 icp1 vcp cp
Hcp icp 0 Vmv 1
* the filter, vcp open (a 1 T noiseless resistor sets its DC), wire loads and the varactors' load
Xf 0 fvcp fvctrl lpf
Cwvcp fvcp 0 {p['cw_vcp']:.4e}
Cwvc fvctrl 0 {p['cw_vctrl'] + cvar:.4e}
Rdc fvcp fb 1e12 noisy=0
Vfb fb 0 dc {vlock:.6f}
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1 noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(icp) vnin {sweep}
setplot noise1
wrdata cp_on.txt all
alter vup dc = 0
alter vupb dc = {v}
alter vdn dc = 0
alter vdnb dc = {v}
noise v(icp) vnin {sweep}
setplot noise3
wrdata cp_off.txt all
noise v(fvctrl) vnin {sweep}
setplot noise5
wrdata lpf.txt all
echo "noise_loop_runs = 3"
.endc"""
    return ("noise_loop", body, ["noise_loop_runs"], ())


# ---------------------------------------------------------------------------------------------

def isf(rec, kicks):
    """{node: Fourier coefficients of h (rad/C)}, the kicks' (theta, h) and the mean period."""
    tc = nb.rising_zero(rec[:, 0], rec[:, 1] - rec[:, 2])
    steps = nb.kick_steps(tc, [t for t, _ in kicks], SKIP, FIT, W_KICK)
    coefs, pts = {}, {}
    for x in NODES:
        sel = [(th, dphi / Q_KICK) for (th, dphi, _), (_, n) in zip(steps, kicks) if n == x]
        pts[x] = np.array(sel)
        coefs[x] = nb.fourier_fit(pts[x][:, 0], pts[x][:, 1])
    return coefs, pts, float(np.mean([s[2] for s in steps]))


def read_cv(path):
    """C_u(v), C_u'(v) of the varactor unit from noise_cv's record (time, capacitance) of the
    ramp, its first and last 5 ns left out (the ramp's corners)."""
    try:
        cv = np.loadtxt(path)
        if cv.ndim != 2 or cv.shape[1] != 2 or cv.shape[0] < 100:
            raise ValueError(f"{cv.shape} values, not a record of time and capacitance")
        sel = (cv[:, 0] > 5e-9) & (cv[:, 0] < CV_T - 5e-9)
        vg = CV_V0 + (CV_V1 - CV_V0) * cv[sel, 0] / CV_T
        vg, ix = np.unique(np.round(vg, 4), return_index=True)
        return nb.cv_unit(vg, cv[sel, 1][ix])
    except (OSError, ValueError, nb.NoiseError) as e:
        raise BenchError(f"noise_cv: cannot read {path}: {e}")


def _read(ctx, deck, fn, npts):
    try:
        return nb.read_noise(os.path.join(ctx.dir, deck, fn), npts)
    except nb.NoiseError as e:
        raise BenchError(f"{deck}: {e}")


def vco_budget(ctx, files, h_push, f):
    """{group: L(f)} of the VCO's sources (equations 2 and 3) from noise_vco's files."""
    d = {key: _read(ctx, "noise_vco", fn, n) for key, fn, n in files}
    names = [g for g, _ in VCO_GROUPS]
    try:
        grp = {key: nb.grouped(x, VCO_GROUPS) for key, x in d.items()}
    except nb.NoiseError as e:
        raise BenchError(f"noise_vco: {e}")
    flf = d[("fm", 0)]["frequency"]
    out = {}
    for g in names:
        pw = [grp[("w", j)][g][0] for j in range(N_OP)]
        e = np.array([np.maximum(grp[("lf_t", j)][g] - grp[("hf_t", j)][g][0], 0)
                      for j in range(N_OP)])
        # onto the bench's grid, log-log between the .noise points
        exc = np.array([nb.loglog(flf, row)(f) if row.any() else np.zeros_like(f) for row in e])
        try:
            out[g] = nb.l_tank(f, pw, exc, h_push)
        except nb.NoiseError as e:
            raise BenchError(f"noise_vco, {g}: {e}")
        s_fm = np.mean([grp[("fm", j)][g] for j in range(N_OP)], axis=0)
        if s_fm.any():
            out[g] = out[g] + nb.l_fm(f, nb.loglog(flf, s_fm)(f))
    return out


def _commit(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, cwd=root).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, cwd=root).stdout.strip()
        return (head or "no commit") + (" with local changes" if dirty else "")
    except OSError:
        return "no commit"


def plot(ctx, f, out_src, vco_src, l_out, l_vco, rj):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 7.0), dpi=100, sharex=True)
    for name, l in out_src.items():
        ax[0].semilogx(f, nb.db(l), lw=0.9, label=name)
    ax[0].semilogx(f, nb.db(l_out), "k", lw=1.6, label=f"total (rj {rj:.3f} ps)")
    ax[0].semilogx(f, nb.db(l_vco), "k--", lw=0.7, label="VCO free-running")
    ax[0].set_ylabel("L(f) at the output (dBc/Hz)")
    ax[0].set_title(f"phase noise by source, {ctx.corner}, spread off\n"
                    "estimates from ISF and .noise (not a transient's jitter)", fontsize=9)
    for name, l in vco_src.items():
        if l.any():
            ax[1].semilogx(f, nb.db(l), lw=0.9, label=name)
    ax[1].semilogx(f, nb.db(l_vco), "k", lw=1.4, label="VCO total")
    ax[1].set_ylabel("L(f) of the free VCO (dBc/Hz)")
    ax[1].set_xlabel("offset (Hz)")
    for a in ax:
        a.grid(True, which="both", lw=0.3)
        a.legend(fontsize=6.5, loc="lower left", ncol=2)
        a.set_ylim(-185, -70)
    cmd = " ".join(["python3", os.path.relpath(sys.argv[0], ctx.root)] + sys.argv[1:]) if sys.argv else ""
    fig.text(0.01, 0.005, f"{cmd} (noise part) at {ctx.corner}, commit {_commit(ctx.root)}, "
             f"run folder {ctx.dir}", fontsize=6)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    path = ctx.path("noise", f"pn_{ctx.corner}.png")
    fig.savefig(path)
    plt.close(fig)
    return path


def need(prev, part, keys):
    d = prev.get(part)
    if not d:
        raise BenchError(f"the {part} part has not run before the noise part (bench.py's NEEDS)")
    miss = [k for k in keys if k not in d]
    if miss:
        raise BenchError(f"the {part} part gave no {', '.join(miss)}")
    return d


def _isf_for(vco):
    band, vpre = int(vco["preset_band"]), float(vco["preset_vctrl_v"])
    f_est = _f_of(vco["table"], band, vpre)
    return band, vpre, isf_deck(band, vpre, f_est)


def early(ctx, prev):
    """Once the VCO part has ended (benches/bench.py, EARLY): the ISF's transient and the C-V
    deck, which need only its preset, are queued then, beside the model's part, and not after it
    (the ISF's deck is the blocks bench's longest, and was its last)."""
    vco = need(prev, "vco", ("table", "preset_band", "preset_vctrl_v"))
    _, _, (isf_job, _, _, _) = _isf_for(vco)
    for job in (isf_job, cv_deck()):
        submit(ctx, job)


def measure(ctx, prev):
    vco = need(prev, "vco", ("table", "preset_band", "preset_vctrl_v"))
    mdl = need(prev, "model", ("params", "band", "vctrl"))
    band, vpre, (isf_job, kicks, T, t_push) = _isf_for(vco)
    p = loop_gain.read_params(mdl["params"])
    lband, vlock = int(mdl["band"]), float(mdl["vctrl"])

    # the ISF and C-V decks were queued by early(); the same decks are not run again (spice.submit)
    run_many(ctx, [isf_job, cv_deck(), noise_loop_deck(ctx, p, vlock)])

    # the ISF
    path = os.path.join(ctx.dir, "noise_isf", "isf.txt")
    try:
        rec = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise BenchError(f"noise_isf: cannot read {path}: {e}")
    if rec.ndim != 2 or rec.shape[1] != 4 + len(HELD) or rec.shape[0] < 1000:
        raise BenchError(f"noise_isf: {path} holds no waveforms")
    try:
        coefs, pts, per = isf(rec, kicks)
        ops, th = op_points(ctx, rec, kicks, T)
    except nb.NoiseError as e:
        raise BenchError(f"noise_isf: {e}")
    f0 = 1 / per
    h_op = {x: nb.fourier_eval(coefs[x], th) for x in NODES}
    try:
        tc = nb.rising_zero(rec[:, 0], rec[:, 1] - rec[:, 2])
        dfp, tau_p = nb.pushing(tc, kicks[-1][0] + SKIP * T, t_push, N_PUSH_FROM)
    except nb.NoiseError as e:
        raise BenchError(f"noise_isf, pushing: {e}")
    h_push = 2 * math.pi * dfp / I_PUSH

    # the gates' shares of Kvco
    cu, dcu = read_cv(os.path.join(ctx.dir, "noise_cv", "cv.txt"))
    try:
        dw = {g: nb.gate_weight(ops[g] - vpre, cu, dcu, UNITS[g[-1]], C_COUPLE) for g in GATES}
        sh = nb.shares(dw)
    except nb.NoiseError as e:
        raise BenchError(f"the gates' shares of Kvco: {e}")
    kv_pre = loop_gain.kvco(p, band, vpre)
    kg = {g: kv_pre * s for g, s in sh.items()}

    job, files = noise_vco_deck(ctx, band, vpre, f0, ops, h_op, kg)
    run_many(ctx, [job])

    f = nb.grid(nb.F_LO, 1e8)
    vco_src = vco_budget(ctx, files, h_push, f)
    l_vco = sum(vco_src.values())
    k1m = int(np.argmin(abs(f - 1e6)))

    # the loop
    ld = {n: _read(ctx, "noise_loop", fn, None) for n, fn in
          (("on", "cp_on.txt"), ("off", "cp_off.txt"), ("lpf", "lpf.txt"))}
    hp, lp, icp, kv = nb.transfers(p, lband, vlock, f)
    d = p["t_rst"] * p["f_ref"]
    if not 0 < d < 0.5:
        raise BenchError(f"the model's t_rst {p['t_rst']} s gives a pump duty of {d}")
    try:
        s_cp = (nb.pump_density(ld["on"]["frequency"], ld["on"]["total"] ** 2, d, f)
                + nb.pump_density(ld["off"]["frequency"], ld["off"]["total"] ** 2, 1 - d, f))
    except nb.NoiseError as e:
        raise BenchError(f"noise_loop: {e}")
    s_r = nb.loglog(ld["lpf"]["frequency"], ld["lpf"]["total"] ** 2)(f)
    n = nb.N_DIV
    out_src = {"VCO": hp * l_vco,
               "filter resistors": hp * nb.l_vctrl(f, s_r, kv),
               "pump": lp * nb.l_pump(s_cp, icp),
               "reference": lp * 10 ** (nb.L_REF_DBC / 10),
               "divider": lp * 10 ** (nb.L_DIV_DBC / 10)}
    l_out = sum(out_src.values())
    f_out = n * p["f_ref"]
    rj = nb.rj_ps(f, l_out, f_out)

    print(f"noise: estimates from the ISF and .noise, not a transient's jitter (a noiseless run has "
          f"none); VCO at band {band}, vctrl {vpre:.4f} V (the vco part's preset), {f0 / 1e9:.5f} "
          f"GHz in deck noise_isf; {len(kicks)} kicks of {Q_KICK * 1e15:g} fC, {M_KICK} cycles "
          f"apart, {STEPS} steps a cycle; .noise at {N_OP} points of one cycle", flush=True)
    for x in NODES:
        show(f"noise_isf_rms_{x}_rad_pc", float(np.sqrt(np.mean(h_op[x] ** 2))) * 1e-12)
        show(f"noise_isf_dc_{x}_rad_pc", coefs[x][0] * 1e-12)
    show("noise_isf_h1_outp_cos_rad_pc", coefs["outp"][1] * 1e-12)
    show("noise_pushing_mhz_ma", dfp / I_PUSH * 1e-9)
    show("noise_pushing_settle_ns", tau_p * per * 1e9)
    show("noise_h_push_rad_pc", h_push * 1e-12)
    for g, l in vco_src.items():
        if l.any():
            show("noise_vco_pn_1m_" + g.replace(" ", "_") + "_dbc", float(nb.db(l[k1m])))
        else:
            print(f"noise: the VCO's {g} give no noise in the kit's models", flush=True)
    show("noise_kvco_gates_mhz_v", kv_pre / 1e6)
    print("noise: vco_pn_1m_dbc: the VCO alone (ISF and .noise at the cycle's bias points, the "
          "gates' bias through their share of Kvco), 1 MHz offset", flush=True)
    show("vco_pn_1m_dbc", float(nb.db(l_vco[k1m])))
    print(f"noise: the loop at band {lband}, vctrl {vlock:.4f} V (the model's lock), N = {n}, "
          f"Icp {icp * 1e6:.1f} uA, Kvco {kv / 1e6:.1f} MHz/V, pump duty {d:.4f}; floors "
          f"{nb.L_REF_DBC:g} dBc/Hz reference (architecture) and {nb.L_DIV_DBC:g} divider "
          f"(assumed, not measured)", flush=True)
    for name, l in out_src.items():
        key = name.split()[0].lower()
        show(f"noise_out_pn_1m_{key}_dbc", float(nb.db(l[k1m])))
        show(f"noise_rj_{key}_ps", nb.rj_ps(f, l, f_out))
    print("noise: rj_ps: 100 kHz-50 MHz at the output, spread off, all sources above", flush=True)
    show("rj_ps", rj)
    try:
        plot(ctx, f, out_src, vco_src, l_out, l_vco, rj)
    except ImportError as e:
        raise BenchError(f"the noise plot needs matplotlib: {e}")
    return {"rj_ps": rj, "vco_pn_1m_dbc": float(nb.db(l_vco[k1m]))}
