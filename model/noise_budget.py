"""lavssc noise budget: the VCO's phase noise from its impulse sensitivity and .noise, the loop's
sources through the loop's transfer, and the random jitter that they give.

All spectra are single-sided (ngspice's .noise gives single-sided densities); L(f) is the
single-sideband phase noise in 1/Hz, L = S_phi / 2 for small phase.

1. Impulse sensitivity (ISF). v_d = v(outp) - v(outn) crosses zero rising at t_n. A charge dq
   injected into node x at tau, at the cycle's phase theta = 2 pi (tau - t_m) / T (t_m the last
   rising crossing before tau, T the period), moves every later crossing by dt; the phase moves by
       dphi = -2 pi dt / T,           h_x(theta) = dphi / dq   (rad/C; Hajimiri and Lee's
                                                                Gamma(theta) / q_max)
   dt is the step of a least-squares fit through F crossings before the kick and F crossings
   from S cycles after it (the amplitude's disturbance decays with 2Q / w0, about 3 cycles):
       t_n = a + T m + c m^2 + dt [m >= 0],   m = n - n_1 (n_1 the first crossing after it)
   (c: the period's slow drift as the varactor gates settle after start-up, 40 ns or so)
   and h_x is the Fourier series of order ISF_ORDER fitted by least squares to the kicks at x.

2. The tank's sources, cyclostationary. A noise current i_k,x of source k into node x turns the
   phase at dphi/dt = sum_x h_x(theta(t)) i_k,x(t). ngspice has no periodic steady state, so the
   noise is taken quasi-static: at the instant theta it is the noise of the circuit frozen at the
   cycle's bias point v(theta), the short-circuit current into the tank nodes, which are held at
   v(theta) (.noise at J points of one cycle). This holds because the sources' own correlation
   times (channel and resistor thermal noise: white far beyond f0) are much shorter than a cycle,
   and the bias moves little over the devices' response times: the noise is white noise n(t)
   shaped at each instant by the bias, i = alpha(theta) n(t) (Hajimiri and Lee's noise-modulating
   function). Two parts of it, both from .noise at each bias point:
     P_k(theta)      the density of the weighted sum sum_x h_x(theta) i_k,x at f0 (one output, so
                     that a source that drives two nodes, as a coil half or a bank switch does, is
                     taken with its correlation): the white noise, which every harmonic of h folds
                     down (taken at f0 for every harmonic: the tank nodes' h is mostly its
                     fundamental; the tail's is mostly 2 f0, where the drain's transfer is flat);
     E_k(theta, f)   max(S[i_k](theta, f) - S[i_k](theta, f0), 0), i_k = sum_x i_k,x: the noise
                     at the offset f beyond that white floor (flicker; the tail's filter and
                     diode, which reach the tail node only at low frequency), fully correlated
                     over the cycle (alpha >= 0). Far below f0 the coil joins the three nodes, so
                     a slow current into any of them is a change of the pair's current: it turns
                     the phase at h_push = 2 pi df/dI, the pushing, measured as the settled change
                     of frequency after a step of the tail's current (the gates back at their
                     bias, as they are below their 4 MHz corner); a source that only circulates
                     through the coil (its own loss) adds nothing there, as i_k = 0.
       L_k(f) = [ <P_k(theta)> + h_push^2 <sqrt(E_k(theta, f))>^2 ] / (2 (2 pi f)^2)
   (<.> the mean over the cycle's J points). For white noise alone this is Gamma_rms^2 i^2 /
   (2 q_max^2 dw^2).

3. The varactor gates' bias (the ladder and the 10 k resistors) moves each varactor's capacitance
   at the offset frequency: frequency modulation, which the kicks on the tank do not see. A gate
   node g of units m_g of the kit's varactor, at the voltage v_g(theta) across it over the cycle:
       D_g = m_g <C_u'(v_g) v_g'^2> / <v_g'^2> (C_c / (C_c + m_g C_eff,g))^2,
       C_eff,g = <C_u(v_g) v_g'^2> / <v_g'^2>
   (the capacitance that the tank's fundamental sees, through the coupling capacitor C_c, and its
   slope), C_u(v) the kit's unit capacitance from a slow ramp; the gates' shares of Kvco are
   K_g = Kvco D_g / sum D (a rise of vctrl moves every varactor as a fall of its gate), and
       S_fm(f) = S[sum_g K_g v_g](f)  (.noise),  L_fm(f) = S_fm(f) / (2 f^2).

4. VCO: L_vco(f) = sum_k L_k(f) + L_fm(f); vco_pn_1m_dbc = 10 log10 L_vco(1 MHz).

5. The loop (model/loop_gain.py: G(f) = Icp / 2 pi Z(s) 2 pi Kvco / s / N exp(-s delay), from the
   model's parameters at the locked band and vctrl):
       L_out = |1 / (1 + G)|^2 (L_vco + L_R) + |N G / (1 + G)|^2 (L_ref + L_div + L_cp)
       L_R  = Kvco^2 S_vR(f) / (2 f^2)       S_vR: the filter's noise at vctrl, the pump open
       L_cp = (2 pi / Icp)^2 S_cp(f) / 2     S_cp = d W_on + d^2 E_on + (1 - d) W_off
                                                    + (1 - d)^2 E_off,  d = t_rst f_ref
   S_on: the pump's short-circuit noise current at vcp with up and dn both on (the reset overlap,
   the only time that a locked current-steering pump connects its sources to vcp); S_off: both
   steered to the dump node. A window d of each cycle passes white noise W (the top of the sweep)
   as d W, and noise slower than a cycle (the excess E = S - W: flicker, the bias's filtered
   nodes) as d^2 E, its mean over the window. L_ref, L_div: flat floors at the PFD.

6. rj = sqrt(2 int_{100 kHz}^{50 MHz} L_out df) / (2 pi f_out), f_out = N f_ref, spread off.

These are estimates from the ISF and .noise, not a transient's jitter: a noiseless run has none.
"""
import math
import re

import numpy as np
from scipy import integrate, interpolate

import loop_gain

ISF_ORDER = 4          # harmonics of the fitted ISF (16 kicks a node: 9 unknowns)
N_DIV = 24             # spread off
F_LO, F_HI = 100e3, 50e6
L_REF_DBC = -150.0     # reference floor at the PFD (architecture: random-jitter plan)
L_DIV_DBC = -150.0     # divider floor at the PFD: taken equal to the reference's (not measured)


class NoiseError(ValueError):
    """An input that the budget cannot use: missing, garbled or not physical."""


# ---------------------------------------------------------------------------------------------
# 1. the ISF from kicks

def rising_zero(t, y):
    """Rising zero crossings of y(t), linear between points."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 3 or not np.all(np.isfinite(y)):
        raise NoiseError("the waveform is not a finite record of time and value")
    if np.any(np.diff(t) <= 0):
        raise NoiseError("the waveform's time does not rise")
    a, b = y[:-1], y[1:]
    k = np.where((a < 0) & (b >= 0))[0]
    return t[k] + (-a[k]) / (b[k] - a[k]) * (t[k + 1] - t[k])


def kick_steps(tc, kicks, skip, fit, width=0.0, guard=0.05):
    """[(theta, dphi, period)] for each kick time in kicks (rising), from the crossings tc.

    The kick lasts from tau - width to tau + width; a crossing within guard of a period before
    it (its interpolation may hold a time point that the kick has moved) leaves the 'before'
    window, which holds the fit crossings before that; the 'after' window the fit crossings from
    skip cycles after the first crossing past the kick. theta is taken from the fitted line."""
    tc = np.asarray(tc, float)
    out = []
    prev_n1 = None
    for k, tau in enumerate(kicks):
        n1 = int(np.searchsorted(tc, tau + width, side="right"))
        per0 = np.median(np.diff(tc[max(n1 - fit - 2, 0):n1])) if n1 >= 3 else 0.0
        nb = n1 - 1 if n1 >= 1 and tc[n1 - 1] > tau - width - guard * per0 else n1
        lo, hi = nb - fit, n1 + skip + fit
        if lo < 1 or hi > len(tc):
            raise NoiseError(f"kick {k} at {tau * 1e9:.3f} ns: too few crossings around it")
        if prev_n1 is not None and lo < prev_n1 + skip:
            raise NoiseError(f"kick {k}: its 'before' window reaches into the previous kick's skip")
        if k + 1 < len(kicks) and tc[hi - 1] >= kicks[k + 1] - width:
            raise NoiseError(f"kick {k}: its 'after' window reaches the next kick")
        n = np.r_[np.arange(lo, nb), np.arange(n1 + skip, hi)]
        m = (n - n1).astype(float)
        a = np.column_stack([np.ones_like(m), m, m * m, (m >= 0).astype(float)])
        coef, *_ = np.linalg.lstsq(a, tc[n], rcond=None)
        a0, per, c2, dt = coef
        if not per > 0:
            raise NoiseError(f"kick {k}: no period from the crossings")
        t_last = a0 - per + c2                      # the fitted crossing n1 - 1
        theta = 2 * math.pi * ((tau - t_last) / per % 1.0)
        out.append((theta, -2 * math.pi * dt / per, per))
        prev_n1 = n1
    return out


def fourier_fit(theta, h, order=ISF_ORDER):
    """[a0, a1, b1, ..., a_order, b_order] of h(theta) = a0 + sum a_m cos m theta + b_m sin m theta,
    least squares; the phases must cover the cycle (no gap over a sixth of it)."""
    theta, h = np.asarray(theta, float), np.asarray(h, float)
    if len(theta) < 2 * order + 2:
        raise NoiseError(f"{len(theta)} kicks for an ISF of order {order}")
    if not np.all(np.isfinite(h)):
        raise NoiseError("an ISF sample is not a number")
    s = np.sort(theta % (2 * math.pi))
    gaps = np.diff(np.r_[s, s[0] + 2 * math.pi])
    if gaps.max() > 2 * math.pi / 6:
        raise NoiseError(f"the kicks leave {gaps.max() / (2 * math.pi):.2f} of the cycle unsampled")
    coef, *_ = np.linalg.lstsq(_basis(theta, order), h, rcond=None)
    return coef


def _basis(theta, order):
    cols = [np.ones_like(theta)]
    for m in range(1, order + 1):
        cols += [np.cos(m * theta), np.sin(m * theta)]
    return np.column_stack(cols)


def fourier_eval(coef, theta):
    order = (len(coef) - 1) // 2
    return _basis(np.atleast_1d(np.asarray(theta, float)), order) @ coef


# ---------------------------------------------------------------------------------------------
# 2.-4. the VCO's phase noise

def l_tank(f, p_white, excess, h_push):
    """L_k(f) of one source (equation 2).
    p_white: [P(theta_j)], A^2/Hz at f0 of the ISF-weighted sum; excess: [[E(theta_j, f_i)]]
    (A^2/Hz) of the whole current into the tank's nodes; h_push: rad/C."""
    f = np.asarray(f, float)
    pw = np.asarray(p_white, float)
    if pw.ndim != 1 or np.any(pw < 0) or not np.all(np.isfinite(pw)):
        raise NoiseError("a white density is negative or not a number")
    e = np.asarray(excess, float)
    if e.shape != (len(pw), len(f)) or np.any(e < 0) or not np.all(np.isfinite(e)):
        raise NoiseError("the low-frequency excess is garbled")
    num = pw.mean() + h_push ** 2 * np.mean(np.sqrt(e), axis=0) ** 2
    return num / (2 * (2 * math.pi * f) ** 2)


def pushing(tc, t_before, t_step, n_from):
    """(df, tau): the settled change of frequency after a step of the tail's current at t_step,
    from the crossings tc: the period before (line through the crossings from t_before) against
    p_inf of p_n = p_inf + A exp(-n / tau) fitted to the periods from n_from cycles after it;
    tau in cycles."""
    from scipy import optimize
    tc = np.asarray(tc, float)
    b = tc[(tc > t_before) & (tc < t_step)]
    a = tc[tc > t_step]
    if len(b) < 4 or len(a) < n_from + 30:
        raise NoiseError(f"{len(b)} crossings before the step and {len(a)} after it")
    p_before = np.polyfit(np.arange(len(b)), b, 1)[0]
    p = np.diff(a)[n_from:]
    n = np.arange(len(p), dtype=float)
    try:
        (pinf, amp, tau), _ = optimize.curve_fit(lambda x, c, k, t: c + k * np.exp(-x / t), n, p,
                                                 p0=(p[-1], p[0] - p[-1], len(p) / 4), maxfev=5000)
    except (RuntimeError, ValueError) as e:
        raise NoiseError(f"the period's settling does not fit one exponential: {e}")
    if not (0 < tau < 2 * len(p)) or not pinf > 0:
        raise NoiseError(f"the period's settling gives tau {tau:.3g} cycles, p_inf {pinf:.4g}")
    return 1 / pinf - 1 / p_before, tau


def pump_density(f_pts, s_pts, duty, f):
    """The mean density of a pump state held a share duty of each reference cycle (equation 5):
    its white floor (the top of its sweep) by duty, its low-frequency excess by duty^2."""
    s = loglog(f_pts, s_pts)
    white = float(np.asarray(s_pts, float)[-1])
    return duty * white + duty ** 2 * np.maximum(s(f) - white, 0)


def l_fm(f, s_fm):
    """Equation 3: L from the frequency's noise density S_fm (Hz^2/Hz)."""
    f, s = np.asarray(f, float), np.asarray(s_fm, float)
    if np.any(s < 0) or not np.all(np.isfinite(s)):
        raise NoiseError("the frequency-noise density is negative or not a number")
    return s / (2 * f ** 2)


def cv_unit(v, q_or_c, kind="c"):
    """C_u(v) and C_u'(v) as interpolators from a table of the unit's capacitance."""
    v, c = np.asarray(v, float), np.asarray(q_or_c, float)
    if len(v) < 5 or np.any(np.diff(v) <= 0) or np.any(c <= 0) or not np.all(np.isfinite(c)):
        raise NoiseError("the varactor's C-V table is garbled")
    cs = interpolate.PchipInterpolator(v, c, extrapolate=True)
    return cs, cs.derivative()


def gate_weight(v_theta, c_unit, dc_unit, units, c_couple):
    """D_g of equation 3 from the voltage across the gate's varactor over one cycle (uniform in
    theta, one period, not closed)."""
    v = np.asarray(v_theta, float)
    dv = np.gradient(np.r_[v[-1], v, v[0]])[1:-1]
    w = dv ** 2
    if not w.sum() > 0:
        raise NoiseError("the varactor's voltage does not move over the cycle")
    ceff = units * float(np.sum(c_unit(v) * w) / w.sum())
    slope = units * float(np.sum(dc_unit(v) * w) / w.sum())
    return slope * (c_couple / (c_couple + ceff)) ** 2


def shares(weights):
    """K_g / Kvco for each gate from D_g: their magnitudes over the sum."""
    d = {g: abs(x) for g, x in weights.items()}
    tot = sum(d.values())
    if not tot > 0:
        raise NoiseError("no varactor gate moves the frequency")
    return {g: x / tot for g, x in d.items()}


# ---------------------------------------------------------------------------------------------
# 5.-6. the loop and the jitter

def transfers(p, band, v, f, n=N_DIV):
    """|1 / (1 + G)|^2 and |N G / (1 + G)|^2 at the frequencies f, with Icp and Kvco."""
    g, icp, kv, _ = loop_gain.open_loop(p, band, v, n)
    gs = np.array([g(x) for x in np.asarray(f, float)])
    return np.abs(1 / (1 + gs)) ** 2, np.abs(n * gs / (1 + gs)) ** 2, icp, kv


def l_vctrl(f, s_v, kvco):
    """L of a voltage noise density at vctrl (V^2/Hz) through Kvco, open loop."""
    return kvco ** 2 * np.asarray(s_v, float) / (2 * np.asarray(f, float) ** 2)


def l_pump(s_i, icp):
    """L at the PFD of the pump's noise current density (A^2/Hz): phase error = 2 pi i / Icp."""
    return (2 * math.pi / icp) ** 2 * np.asarray(s_i, float) / 2


def loglog(f_pts, y_pts):
    """An interpolator of a positive density, linear in log-log between its points, carried flat
    beyond them (the ends lie outside 100 kHz-50 MHz in the bench)."""
    f_pts, y_pts = np.asarray(f_pts, float), np.asarray(y_pts, float)
    if len(f_pts) < 2 or np.any(np.diff(f_pts) <= 0):
        raise NoiseError("a density's frequencies do not rise")
    if np.any(y_pts < 0) or not np.all(np.isfinite(y_pts)):
        raise NoiseError("a density is negative or not a number")
    ly = np.log(np.maximum(y_pts, 1e-300))
    lf = np.log(f_pts)
    return lambda f: np.exp(np.interp(np.log(np.asarray(f, float)), lf, ly))


def rj_ps(f, l_out, f_out, lo=F_LO, hi=F_HI):
    """Equation 6 on a grid f that spans lo..hi (trapezoids in log f on L f)."""
    f, l_out = np.asarray(f, float), np.asarray(l_out, float)
    if f[0] > lo * (1 + 1e-9) or f[-1] < hi * (1 - 1e-9) or np.any(np.diff(f) <= 0):
        raise NoiseError("the spectrum does not span 100 kHz-50 MHz")
    if np.any(l_out < 0) or not np.all(np.isfinite(l_out)):
        raise NoiseError("the phase noise is negative or not a number")
    sel = (f >= lo * (1 - 1e-12)) & (f <= hi * (1 + 1e-12))
    x, y = np.log(f[sel]), l_out[sel] * f[sel]
    area = integrate.trapezoid(y, x)
    return math.sqrt(2 * area) / (2 * math.pi * f_out) * 1e12


def grid(lo=F_LO, hi=F_HI, per_decade=200):
    n = int(round(per_decade * math.log10(hi / lo))) + 1
    return np.logspace(math.log10(lo), math.log10(hi), n)


def db(x):
    return 10 * np.log10(np.maximum(np.asarray(x, float), 1e-300))


# ---------------------------------------------------------------------------------------------
# ngspice's .noise files (wrdata with wr_vecnames and wr_singlescale)

def read_noise(path, npts=None):
    """{'frequency': [...], device: [V/sqrt(Hz) or A/sqrt(Hz) density]} from one .noise analysis's
    spectrum; a device's parts (_id, _1overf, _thermal, ...) are dropped for its total."""
    try:
        with open(path) as f:
            head = f.readline().split()
            rows = [l.split() for l in f if l.strip()]
    except OSError as e:
        raise NoiseError(f"no noise file {path}: {e}")
    if not head or head[0] != "frequency" or "onoise_spectrum" not in head:
        raise NoiseError(f"{path} holds no noise spectrum")
    try:
        d = np.array(rows, float)
    except ValueError:
        raise NoiseError(f"{path}: a line that is not numbers")
    if d.ndim != 2 or d.shape[1] != len(head) or (npts is not None and d.shape[0] != npts):
        raise NoiseError(f"{path}: {d.shape} values under {len(head)} names")
    if not np.all(np.isfinite(d)) or np.any(d < 0):
        raise NoiseError(f"{path}: a density is negative or not a number")
    cols = {}
    for k, name in enumerate(head):
        cols.setdefault(name, d[:, k])
    devs = {n[len("onoise_"):]: n for n in cols
            if n[:7] in ("onoise_", "onoise.") and n != "onoise_spectrum"}
    out = {"frequency": cols["frequency"], "total": cols["onoise_spectrum"]}
    for dname, col in devs.items():
        if any(dname != o and dname[:len(o) + 1] in (o + "_", o + ".") for o in devs):
            continue
        out[dname] = cols[col]
    return out


def grouped(noise, groups):
    """{group: density^2 (power)} summing the devices of each group; groups: [(group, regex)],
    the first that matches a device's name takes it; a device that none matches is an error."""
    out = {g: np.zeros_like(noise["frequency"]) for g, _ in groups}
    for dname, v in noise.items():
        if dname in ("frequency", "total"):
            continue
        for g, rx in groups:
            if re.search(rx, dname):
                out[g] = out[g] + v ** 2
                break
        else:
            raise NoiseError(f"the noise source {dname} belongs to no group")
    tot = sum(out.values())
    ref = noise["total"] ** 2
    if not np.allclose(tot, ref, rtol=1e-3, atol=1e-300):
        raise NoiseError("the devices' densities do not add up to the total")
    return out
