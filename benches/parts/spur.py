"""Spur bench: the reference spur of the pump in lock (the command bench `spur`).

Why it is built so. The reference spur is vctrl's ripple at f_ref, turned into FM by Kvco. In lock
the loop holds the pump's net charge per cycle at zero, and at zero charge the ripple's fundamental
is a few nA of pump current against some 200 nA that one fC of excess charge gives: so the deck
runs two offsets (0 and +10 ps at the PFD's inputs) and the pump's current harmonics are
interpolated to zero charge. vctrl's ripple is then the filter's own transfer (an .ac of the same
filter, loads and pump at the locked vctrl) times those harmonics: the periodic steady state,
which vctrl's waveform reaches only after the filter's 46 ns pole (R1 against C2, C3 and the
varactors) has let go of the start and the excess charge's ramp, 15 cycles or more. In a design
run the two agree: vctrl's own ripple and the transfer times the current, both interpolated to
zero charge between neighbouring cycles of a 30-cycle scratch deck of this circuit held near the
zero-charge offset, read 0.56-0.60 and 0.55-0.58 uV at tt (the cells of commit 3861947), where the
bench's interpolation over its 10 ps reads 0.47 uV (1.7 dB lower; signoff sim at 34d6f7f), and
over 4-8 ps 0.54 uV (the bench at 9c5415e with those offsets): the line from 0 to 10 ps bends
where up and dn trade which leads, at 0 ps. A second lock deck about the zero-charge offset would
take that out for another minute a run; 70 dB under the limit it was not added.
The varactor load is the VCO cell itself with its tank held, not the VCO running: at f_ref and its
harmonics the load on vctrl is each varactor in series with its coupling capacitor to the tank (an
AC ground there) and its 10 k bias, all in the cell; the tank's common-mode ripple lies at twice
the VCO's frequency and makes no reference spur with an ideal supply; the swing's averaging of the
C-V steps, which a held tank leaves out, moves the varactors' 1.5 pF by a fraction beside C3's
2.4 pF at vctrl (about 0.5 dB of spur), and a running VCO would add 8 ps steps and the varactor
gates' 35 ns start-up drift to a deck of 11 cycles. Spread is off (N = 24, the MASH held clear):
no MASH spreading and no fractional spur enter the reference spur.
"""
import cmath
import math
import os

import numpy as np

from parts import pump, vco
from spice import BenchError, run_many, show, submit

F_REF = 100e6              # reference, Hz
T_REF = pump.T_REF         # 10 ns
F_LOCK = 2.400e9           # N = 24, spread off: integer division, the MASH held clear, so no
                           # fractional spur and no MASH spreading enter the reference spur
V_MID = 0.85               # the loop bench presets the band whose vctrl for F_LOCK lies nearest
                           # this (parts.vco.preset's vmid): the locked band
K_NOM = 100e6              # Hz/V, the architecture's Kvco: only to guess where to look

# ---- the locked band: the VCO with its real loads (parts.vco's decks), vctrl = V_MID ----
SEARCH_BANDS = (2, 5)      # two bands measured first; the band step (about 27 MHz) from them
# the search deck: the tank is up by 10 ns; read from 25 ns, its frequency is within 4 MHz of
# where the varactor gates settle, against a band step of 25-34 MHz (scratch deck on the cells of
# 3861947, band 4 at tt: 0.60 V of swing at 10 ns, 2.3839 / 2.3817 / 2.3805 GHz at 30 / 50 / 70 ns)
T_SEARCH = 40e-9
T_SEARCH_WIN = 25e-9
N_SEARCH_PER = 15
KVCO_DV = 0.1              # Kvco over one 0.1 V segment, as the VCO bench's kvco_lock rows

# ---- the pump in lock ----
OFFSETS_PS = (0.0, 10.0)   # div's edge after ref's at the PFD's inputs (paths aligned, pump.py)
N_WARM = 3                 # cycles at the first offset after the PFD's enable, not used
N_HOLD = 2                 # cycles at each offset; the last one is measured (as pump.py)
N_PAIRS = 2                # (A, A, B, B) blocks after the warm-up: 11 cycles in all
N_HARM = 3                 # harmonics of f_ref measured (the spur row judges the first)
T_WIN_PRE = 2e-9           # a cycle's window starts this long before ref's source edge (quiet)
# steady state, judged by count: the lock estimates from consecutive blocks agree within this
SETTLE_REL = 0.10          # of their mean's magnitude (0.8 dB of spur) ...
SETTLE_FLOOR_DBC = -100.0  # ... or within the Vm that gives this spur, whichever is larger: 60 dB
                           # under the limit a tenth of a dB of spur is not worth cycles
ZERO_REACH_PS = 20.0       # the zero-charge offset may lie this far outside the two offsets
HOLD_TANK_V = 0.7          # the held tank's level (about the tank's common mode; the varactor
                           # gates are AC-coupled, so it does not move the load on vctrl)
# ngspice: a cycle's charge and its harmonics must be right to a hundredth of a fC
SPUR_OPTIONS = "method=trap chgtol=1e-16 reltol=1e-4"


# ---- the arithmetic (tests/test_spur.py) ----

def _pwl_fourier(ts, ys, k):
    """The integral of y(t) exp(-j k t) over the samples, y linear between them (exact for the
    piecewise-linear waveform: a level gives no harmonic, whatever the steps)."""
    ta, h = ts[:-1], np.diff(ts)
    ya, m = ys[:-1], np.diff(ys) / np.where(h > 0, h, 1.0)
    x = 1j * k * h
    small = np.abs(x) < 0.05
    xs = np.where(small, x, 0.0)
    xl = np.where(small, 1.0, x)
    # e1 = (1 - exp(-x)) / x and e2 = (1 - exp(-x) (1 + x)) / x^2, by series where x is small
    e1 = np.where(small, 1 - xs / 2 + xs ** 2 / 6 - xs ** 3 / 24 + xs ** 4 / 120,
                  -np.expm1(-xl) / xl)
    e2 = np.where(small, 0.5 - xs / 3 + xs ** 2 / 8 - xs ** 3 / 30 + xs ** 4 / 144,
                  (-np.expm1(-xl) - xl * np.exp(-xl)) / xl ** 2)
    seg = np.exp(-1j * k * ta) * (ya * h * e1 + m * h * h * e2)
    return complex(np.sum(np.where(h > 0, seg, 0.0)))


def harmonics(t, y, t0, period, n_max):
    """Complex Fourier coefficients c_1..c_n_max of y over [t0, t0 + period]: c_n = (2/T) times
    the integral of y exp(-j n w (t - t0)), y linear between its samples and both ends
    interpolated; y = A cos(n w (t - t0) + phi) gives c_n = A exp(j phi)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise BenchError("harmonics: time and value columns differ or are empty")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise BenchError("harmonics: a sample is not a number")
    if np.any(np.diff(t) < 0):
        raise BenchError("harmonics: time runs backwards")
    t1 = t0 + period
    if t[0] > t0 or t[-1] < t1:
        raise BenchError(f"harmonics: the samples ({t[0]:.4g}..{t[-1]:.4g} s) do not cover "
                         f"the window {t0:.4g}..{t1:.4g} s")
    m = (t > t0) & (t < t1)
    ts = np.concatenate([[t0], t[m], [t1]])
    ys = np.concatenate([[np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]])
    if ts.size < 8 * n_max + 2:
        raise BenchError(f"harmonics: {ts.size} samples in a period are too few for {n_max} "
                         "harmonics")
    w = 2 * math.pi / period
    return [2 / period * _pwl_fourier(ts - t0, ys, n * w) for n in range(1, n_max + 1)]


def charge(t, i, t0, period):
    """The integral of i over [t0, t0 + period] (trapezoids, ends interpolated)."""
    t = np.asarray(t, float)
    i = np.asarray(i, float)
    t1 = t0 + period
    if t.size < 2 or t[0] > t0 or t[-1] < t1:
        raise BenchError("charge: the samples do not cover the window")
    m = (t > t0) & (t < t1)
    ts = np.concatenate([[t0], t[m], [t1]])
    ys = np.concatenate([[np.interp(t0, t, i)], i[m], [np.interp(t1, t, i)]])
    return float(np.trapezoid(ys, ts))


def spur_dbc(kvco_hz_v, vm, f_ref=F_REF, n=1):
    """Narrowband FM: vctrl = V0 + Vm cos(n w_ref t) moves f by Kvco Vm cos(...), a phase of
    beta sin(...) with beta = Kvco Vm / (n f_ref); each first sideband carries J1(beta) ~ beta / 2
    of the carrier, so the spur at n f_ref is 20 log10(Kvco Vm / (2 n f_ref)) dBc."""
    if not (kvco_hz_v > 0 and math.isfinite(kvco_hz_v)):
        raise BenchError(f"spur: Kvco {kvco_hz_v!r} Hz/V is no gain")
    if not (vm > 0 and math.isfinite(vm)):
        raise BenchError(f"spur: ripple amplitude {vm!r} V (0 or not a number)")
    beta = kvco_hz_v * vm / (n * f_ref)
    if beta > 0.2:
        raise BenchError(f"spur: modulation index {beta:.3g}: not narrowband, the formula fails")
    return 20 * math.log10(beta / 2)


def vm_for_dbc(kvco_hz_v, dbc, f_ref=F_REF, n=1):
    """The ripple amplitude that spur_dbc turns into dbc (its inverse)."""
    return 2 * n * f_ref * 10 ** (dbc / 20) / kvco_hz_v


def to_zero_charge(qa, xa, qb, xb):
    """Linear interpolation to zero net charge between two offsets: qa, qb the charges (C), xa,
    xb what goes with them (a phasor, an offset); the lock condition's value of x."""
    if not (math.isfinite(qa) and math.isfinite(qb)):
        raise BenchError("zero charge: a charge is not a number")
    if abs(qb - qa) < 1e-18:
        raise BenchError(f"zero charge: the two offsets give the same charge ({qa:.4g} C): "
                         "no gain to interpolate with")
    s = -qa / (qb - qa)
    return xa + (xb - xa) * s


def settled(estimates, floor):
    """Steady state by count: the last estimates (complex phasors, in the order the cycles ran)
    agree within SETTLE_REL of their mean's magnitude or within floor; returns the spread and
    the bound. Fewer than three estimates cannot show it."""
    if len(estimates) < 3:
        raise BenchError(f"steady state: {len(estimates)} estimates, need 3")
    mean = sum(estimates) / len(estimates)
    spread = max(abs(a - b) for a in estimates for b in estimates)
    bound = max(SETTLE_REL * abs(mean), floor)
    return spread, bound, spread <= bound


def cycle_plan():
    """The offset (index into OFFSETS_PS) of each cycle and the measured cycles: the warm-up at
    the first offset, then N_PAIRS blocks A A B B; the last cycle of each hold is measured.
    Returns (plan, measured) with measured a list of (cycle, offset index) in order."""
    plan = [0] * N_WARM
    measured = []
    for _ in range(N_PAIRS):
        for k in (0, 1):
            plan += [k] * N_HOLD
            measured.append((len(plan) - 1, k))
    return plan, measured


def lock_estimates(cycles):
    """From the measured cycles in order, each a dict with 'k' (offset index), 'q' (C), 'h'
    (harmonic phasors, A) and 'x' (offset at the PFD's inputs, s): one lock estimate from each
    two consecutive cycles at different offsets: their harmonics and offset at zero charge."""
    est = []
    for a, b in zip(cycles, cycles[1:]):
        if a["k"] == b["k"]:
            raise BenchError("lock estimate: two measured cycles in a row at one offset")
        h = [to_zero_charge(a["q"], ha, b["q"], hb) for ha, hb in zip(a["h"], b["h"])]
        x = to_zero_charge(a["q"], a["x"], b["q"], b["x"])
        est.append({"h": h, "x": x})
    return est


def choose_band(search, f_lock=F_LOCK, v_mid=V_MID, k_nom=K_NOM):
    """From the frequencies at v_mid of two bands ({band: Hz}, code 0 the highest): the band
    step, and the two bands whose frequency at v_mid brackets f_lock (the nearest at the ends),
    each with the vctrl where f_lock is expected (k_nom), kept within 0.45-1.25 V."""
    (b1, f1), (b2, f2) = sorted(search.items())
    for b, f in search.items():
        if not 1.5e9 < f < 3.5e9:
            raise BenchError(f"band search: band {b} at {v_mid} V runs at {f / 1e9:.4g} GHz: "
                             "no oscillation")
    step = (f1 - f2) / (b2 - b1)
    if not step > 0:
        raise BenchError(f"band search: band {b2} ({f2 / 1e9:.4f} GHz) is not below band {b1} "
                         f"({f1 / 1e9:.4f} GHz)")
    c = b1 + (f1 - f_lock) / step               # fractional band at which f(v_mid) = f_lock
    lo = min(max(int(math.floor(c)), 0), 6)
    out = []
    for b in (lo, lo + 1):
        f_est = f1 - (b - b1) * step
        v = v_mid + (f_lock - f_est) / k_nom
        out.append((b, min(max(v, 0.45), 1.25)))
    return step, out


def lock_point(levels, freqs, f_lock=F_LOCK):
    """Kvco (Hz/V) over the segment and the vctrl at which the band reaches f_lock (linear in
    the segment; at most one segment beyond it)."""
    (v0, v1), (f0, f1) = levels, freqs
    if not (v1 > v0 and all(1.5e9 < f < 3.5e9 for f in (f0, f1))):
        raise BenchError(f"Kvco deck: levels {levels}, frequencies {freqs}: no tuning segment")
    k = (f1 - f0) / (v1 - v0)
    if not k > 0:
        raise BenchError(f"Kvco deck: f falls with vctrl ({k / 1e6:.4g} MHz/V)")
    v = v0 + (f_lock - f0) / k
    if not (v0 - (v1 - v0) <= v <= v1 + (v1 - v0)):
        raise BenchError(f"Kvco deck: {f_lock / 1e9:.4f} GHz lies at {v:.3f} V, over a segment "
                         f"from the measured one ({v0:.3f}-{v1:.3f} V)")
    return k, v


def read_wave(path, names):
    """An ngspice wrdata file (wr_singlescale, wr_vecnames): the time and the named columns."""
    if not os.path.exists(path):
        raise BenchError(f"no waveform file {path}")
    with open(path) as f:
        head = f.readline().split()
    want = ["time"] + list(names)
    if [h.lower() for h in head] != want:
        raise BenchError(f"{path}: columns {head} where {want} were written")
    try:
        d = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise BenchError(f"{path}: a line is not numbers ({e})")
    if d.shape[1] != len(want) or d.shape[0] < 10:
        raise BenchError(f"{path}: {d.shape[0]} rows of {d.shape[1]} columns")
    if not np.all(np.isfinite(d)):
        raise BenchError(f"{path}: a value is not a number")
    return d[:, 0], [d[:, k] for k in range(1, len(want))]


# ---- the decks ----

def search_deck(band, v_mid=V_MID):
    """One band at vctrl = v_mid, the VCO part's deck (its loads and coil): the frequency over
    N_SEARCH_PER periods from T_SEARCH_WIN."""
    dt = vco._step(1 / 2.7e9)
    body = vco._common(band, f"Vc vctrl 0 {v_mid}") + f""".control
set num_threads=1
tran {dt:.4e} {T_SEARCH:.4e} 0 {dt:.4e}
let vd = v(outp) - v(outn)
meas tran p trig vd val=0 rise=1 td={T_SEARCH_WIN:.4e} targ vd val=0 rise={N_SEARCH_PER + 1} td={T_SEARCH_WIN:.4e}
let f = {N_SEARCH_PER}/p
echo "fs = $&f"
.endc
"""
    return (f"spur_search_b{band}", body, ["fs"], [vco.COIL])


def kvco_deck(band, v_centre):
    """The VCO part's own band deck (start-up, two climbing steps, 22 ns holds) at two levels
    KVCO_DV apart about v_centre."""
    lv = [round(v_centre - KVCO_DV / 2, 3), round(v_centre + KVCO_DV / 2, 3)]
    return vco.band_deck(band, levels=lv, name=f"spur_kvco_b{band}"), lv


def _load_lines(band):
    """The varactor load on vctrl: the VCO cell itself, its tail off (ib at vdd) and its tank
    held at HOLD_TANK_V by sources, at the locked band's code."""
    bits = [(band >> i) & 1 for i in range(3)]
    return "\n".join([
        "* the VCO's varactor load on vctrl: the cell itself, tail off, tank nodes held",
        f"Vb0 b0 0 {{{bits[0]}*vdd}}", f"Vb1 b1 0 {{{bits[1]}*vdd}}", f"Vb2 b2 0 {{{bits[2]}*vdd}}",
        "Xvco vdd 0 vdd vctrl b0 b1 b2 ct tp tn vco",
        f"Vtp tp 0 {HOLD_TANK_V}", f"Vtn tn 0 {HOLD_TANK_V}"])


def _pll_loads(ctx):
    """pll.spice's wire loads on the pump's inputs and on vcp and vctrl."""
    return "\n".join(pump._netlist_lines(
        ctx, "circuits/pll.spice",
        ["Cwpc_up", "Cwpc_upb", "Cwpc_dn", "Cwpc_dnb", "Cwvcp", "Cwvctrl"], {}))


def _lock_body(ctx, vlock, band, offs, align, en, tstop, meas):
    """The deck of the pump in lock: the PFD and pump on their real paths (pump.py's builders)
    into the real filter and the VCO's varactor load, vcp and vctrl at vlock (.ic). The aligning
    deck is this same netlist with en held low: under mismatch each ngspice run draws its
    devices from the sample's seed in the netlist's order, so only an identical netlist has the
    same receiver and divider path as the deck that it aligns (a deck of the paths alone, as
    pump.py's, put div 24 ps off at two of ten samples at tt)."""
    v = ctx.vdd
    return f"""* the pump in lock at vctrl = {vlock:.4f} V: pfd, pump (code 01, real bias), filter, varactors
Vdd vdd 0 {v}
{pump._bias_lines()}
Ven en 0 {en}
Vrs rs 0 {pump._pwl(pump.ref_src(v, offs))}
Vds c0 0 {pump._pwl(pump.div_src(v, offs, align))}
* ref through its source impedance, pad and receiver; div through the MMD's last stages
{pump._ref_lines(ctx)}
{pump._div_lines(ctx)}
Xp vdd 0 en refi div up upb dn dnb refd divd upl dnl pfd
* the lock detector's inputs: a flop's pin and its wire
Crd refd 0 25f
Cdd divd 0 25f
Cul upl 0 25f
Cdl dnl 0 25f
Xcp vdd 0 up upb dn dnb 0 ibcp vdd 0 vcpp cp
* the pump's output current into the filter
Vm vcpp vcp 0
Xf 0 vcp vctrl lpf
{_pll_loads(ctx)}
{_load_lines(band)}
.ic v(vcp)={vlock:.5f} v(xf.nz)={vlock:.5f} v(vctrl)={vlock:.5f}
.option {SPUR_OPTIONS}
.control
tran 5p {tstop:g} 0 20p
{chr(10).join(meas)}
.endc"""


def align_deck(ctx, band_guess):
    """The lock deck's netlist with the PFD held reset (en low) and ref's and div's sources
    together: each path's arrival at the PFD's input on the second edge; align = ref's less
    div's."""
    v = ctx.vdd
    t1 = pump.T_FIRST + T_REF
    meas = [f"meas tran tr when v(refi)={v / 2} rise=1 td={t1 - 1e-9:g}",
            f"meas tran td when v(div)={v / 2} rise=1 td={t1 - 1e-9:g}"]
    body = _lock_body(ctx, V_MID, band_guess, [0.0, 0.0], 0.0, "0", t1 + T_REF / 2, meas)
    return ("spur_align", body, ["tr", "td"], ())


def alignment(r):
    """div's source offset that puts its edge on ref's at the PFD's inputs: ref's arrival less
    div's, both within half a period after the sources' edge."""
    t1 = pump.T_FIRST + T_REF
    dr, dd = fig(r, "tr") - t1, fig(r, "td") - t1
    if not (0 < dr < T_REF / 2 and 0 < dd < T_REF / 2):
        raise BenchError(f"spur_align: path delays {dr * 1e12:.1f} / {dd * 1e12:.1f} ps are not "
                         "within half a period after their edges")
    return dr - dd


def spur_deck(ctx, align, vlock, band):
    """The lock deck: div offset from ref by OFFSETS_PS in the order of cycle_plan(); writes the
    pump's output current and vctrl, and prints the offset at the PFD's inputs of each measured
    cycle."""
    v = ctx.vdd
    plan, measured = cycle_plan()
    offs = [OFFSETS_PS[k] * 1e-12 for k in plan]
    meas = []
    for j, (c, _) in enumerate(measured):
        t = pump.T_FIRST + c * T_REF
        meas += [f"meas tran xr{j} when v(refi)={v / 2} rise=1 td={t - 1e-9:g}",
                 f"meas tran xd{j} when v(div)={v / 2} rise=1 td={t - 1e-9:g}"]
    meas += ["set wr_singlescale", "set wr_vecnames", "wrdata spur_wave.dat i(vm) v(vctrl)"]
    tstop = pump.T_FIRST + (len(plan) - 1) * T_REF + T_REF - T_WIN_PRE + 0.2e-9
    en = f"PWL(0 0 3n 0 3.05n {v})"
    body = _lock_body(ctx, vlock, band, offs, align, en, tstop, meas)
    expect = [f"{c}{j}" for j in range(len(measured)) for c in ("xr", "xd")]
    return ("spur_lock", body, expect, ())


def ac_deck(ctx, vlock, band):
    """The filter's transfer from the pump's output current to vctrl at n f_ref, n = 1..N_HARM:
    the same filter, varactor load, wire loads and pump (idle, real bias: its output
    conductance and capacitance) at the locked vctrl (a 1 H inductor holds the operating point
    and is open at f_ref)."""
    v = ctx.vdd
    fs = [n * F_REF for n in range(1, N_HARM + 1)]
    lines = []
    for n, f in enumerate(fs, 1):
        lines += [f"meas ac zr{n} find vr(vctrl) at={f:g}",
                  f"meas ac zi{n} find vi(vctrl) at={f:g}"]
    body = f"""* the filter's transfer impedance, vcp current to vctrl, at vctrl = {vlock:.4f} V
Vdd vdd 0 {v}
{pump._bias_lines()}
Vup up 0 0
Vupb upb 0 {v}
Vdn dn 0 0
Vdnb dnb 0 {v}
Xcp vdd 0 up upb dn dnb 0 ibcp vdd 0 vcpp cp
Vm vcpp vcp 0
Xf 0 vcp vctrl lpf
{_pll_loads(ctx)}
{_load_lines(band)}
* the operating point at the locked vctrl, and 1 A of test current into vcp
Lop vcp vop 1
Vop vop 0 {vlock:.5f}
Iac 0 vcp dc 0 ac 1
.control
op
let vop_err = v(vctrl) - {vlock:.5f}
echo "vop_err = $&vop_err"
ac lin {N_HARM} {fs[0]:g} {fs[-1]:g}
{chr(10).join(lines)}
.endc"""
    expect = ["vop_err"] + [f"z{c}{n}" for n in range(1, N_HARM + 1) for c in ("r", "i")]
    return ("spur_ac", body, expect, ())


# ---- the bench ----

def fig(r, name):
    return pump.fig(r, name)


def measure(ctx, prev):
    # 1. the aligning deck and the two search bands, side by side
    paths = submit(ctx, align_deck(ctx, SEARCH_BANDS[0]), prio=1e15)
    sres = run_many(ctx, [search_deck(b) for b in SEARCH_BANDS])
    search = {b: fig(r, "fs") for b, r in zip(SEARCH_BANDS, sres)}
    step, cands = choose_band(search)
    print("spur: band search at vctrl {:.2f} V: ".format(V_MID) + ", ".join(
        f"band {b} {f / 1e9:.4f} GHz" for b, f in sorted(search.items()))
        + f"; step {step / 1e6:.1f} MHz; candidates " + ", ".join(
        f"band {b} near {v:.3f} V" for b, v in cands), flush=True)

    # 2. Kvco at both candidates; the locked band is the one whose vctrl for F_LOCK lies
    # nearest V_MID (the loop bench's preset)
    kd = [kvco_deck(b, vc) for b, vc in cands]
    kres = run_many(ctx, [d for d, _ in kd])
    pts = []
    for (b, _), (_, lv), r in zip(cands, kd, kres):
        fr = [fig(r, f"f_b{b}_{k}") for k in range(2)]
        k, vl = lock_point(lv, fr)
        print(f"spur: band {b}: {fr[0] / 1e9:.5f} / {fr[1] / 1e9:.5f} GHz at {lv[0]:.3f} / "
              f"{lv[1]:.3f} V, Kvco {k / 1e6:.2f} MHz/V, {F_LOCK / 1e9:.3f} GHz at {vl:.4f} V",
              flush=True)
        if 0.4 <= vl <= 1.3:
            pts.append((abs(vl - V_MID), b, k, vl))
    if not pts:
        raise BenchError(f"neither candidate band reaches {F_LOCK / 1e9:.3f} GHz within 0.4-1.3 V")
    _, band, kvco, vlock = min(pts)
    show("spur_band", band)
    show("spur_vctrl_v", vlock)
    show("spur_kvco_mhz_v", kvco / 1e6)

    # 3. the pump in lock and the filter's transfer, side by side
    align = alignment(paths.result())
    lock_job = spur_deck(ctx, align, vlock, band)
    rl, ra = run_many(ctx, [lock_job, ac_deck(ctx, vlock, band)])
    if abs(fig(ra, "vop_err")) > 1e-3:
        raise BenchError(f"spur_ac: vctrl's operating point is {ra['vop_err']:.3g} V off the lock")
    z = [complex(fig(ra, f"zr{n}"), fig(ra, f"zi{n}")) for n in range(1, N_HARM + 1)]
    t, (i, vc) = read_wave(os.path.join(ctx.dir, "spur_lock", "spur_wave.dat"),
                           ["i(vm)", "v(vctrl)"])
    _, measured = cycle_plan()
    cyc = []
    for j, (c, k) in enumerate(measured):
        t0 = pump.T_FIRST + c * T_REF - T_WIN_PRE
        cyc.append({"k": k, "q": charge(t, i, t0, T_REF),
                    "h": harmonics(t, i, t0, T_REF, N_HARM),
                    "x": fig(rl, f"xd{j}") - fig(rl, f"xr{j}")})
    for cy in cyc:
        nominal = OFFSETS_PS[cy["k"]] * 1e-12
        if abs(cy["x"] - nominal) > 20e-12:
            raise BenchError(f"spur_lock: offset {nominal * 1e12:+.0f} ps measured as "
                             f"{cy['x'] * 1e12:+.1f} ps at the PFD's inputs")
        print(f"spur: offset {cy['x'] * 1e12:+.2f} ps: charge {cy['q'] * 1e15:+.4f} fC, "
              + ", ".join(f"I{n} {abs(h) * 1e9:.2f} nA at {math.degrees(cmath.phase(h)):+.1f} deg"
                          for n, h in enumerate(cy["h"], 1)), flush=True)
    est = lock_estimates(cyc)
    xs = [e["x"] for e in est]
    lo, hi = min(OFFSETS_PS) - ZERO_REACH_PS, max(OFFSETS_PS) + ZERO_REACH_PS
    if not all(lo * 1e-12 <= x <= hi * 1e-12 for x in xs):
        raise BenchError("spur_lock: the zero-charge offset ("
                         + ", ".join(f"{x * 1e12:+.1f}" for x in xs)
                         + f" ps) lies beyond {lo:+.0f}..{hi:+.0f} ps: too far to interpolate")
    # vctrl's ripple in lock: the filter's transfer times the pump's current harmonics
    vest = [[zn * hn for zn, hn in zip(z, e["h"])] for e in est]
    floor = vm_for_dbc(kvco, SETTLE_FLOOR_DBC)
    spread, bound, ok = settled([ve[0] for ve in vest], floor)
    print("spur: vctrl's fundamental in lock from each pair of cycles: " + ", ".join(
        f"{abs(ve[0]) * 1e6:.3f} uV at {math.degrees(cmath.phase(ve[0])):+.1f} deg" for ve in vest)
        + f"; spread {spread * 1e6:.3f} uV against {bound * 1e6:.3f}", flush=True)
    if not ok:
        raise BenchError(f"spur_lock: not in steady state after {len(cycle_plan()[0])} cycles "
                         f"(the lock estimates spread {spread * 1e6:.3f} uV against "
                         f"{bound * 1e6:.3f})")
    last = vest[-1]
    show("spur_zero_charge_ps", xs[-1] * 1e12)
    show("spur_settle_spread_uv", spread * 1e6)
    for n, (zn, vn) in enumerate(zip(z, last), 1):
        show(f"spur_z{n}_ohm", abs(zn))
        show(f"spur_vm{n}_uv", abs(vn) * 1e6)
    dbcs = [spur_dbc(kvco, abs(vn), n=n) for n, vn in enumerate(last, 1)]
    for n, d in enumerate(dbcs[1:], 2):
        show(f"ref_spur_{n}_dbc", d)
    show("ref_spur_dbc", dbcs[0])
    return {"ref_spur_dbc": dbcs[0], "spur_band": band, "spur_vctrl_v": vlock,
            "spur_kvco_mhz_v": kvco / 1e6}
