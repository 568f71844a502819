"""lavssc's open-loop gain from the model's parameter file (the same file that
model/lavssc_model.sv reads), at a locked band and vctrl:

    G(s) = Icp / (2 pi)  x  Z(s)  x  2 pi Kvco / s  x  1 / N  x  exp(-s (T_ref / 2 + t_mmd))

    Icp      (I_up + I_dn) / 2 at the icp code, each scaled by the pump table at vcp = vctrl
    Z(s)     vctrl over the pump's current into vcp, through the filter:
               node v1 (C1):  (v1 - v2) / R1 + s C1 v1 = 0
               node v2 (vcp): (v2 - v1) / R1 + (v2 - v3) / R3 + s C2t v2 = 1
               node v3:       (v3 - v2) / R3 + s C3t v3 = 0
             C2t = C2 + vcp's wire load; C3t = C3 + vctrl's wire load + the varactors' load at
             vctrl (linear through 0.4 V, vdd/2 and 1.3 V, as the model takes it)
    Kvco     df/dvctrl of the VCO table's segment at the locked band and vctrl, Hz/V
    N        24 (spread off)
    delay    the PFD's sampling, half a reference period, and the divider's delay t_mmd

loop_bw = the frequency where |G| = 1; phase_margin = 180 deg + arg G there.
"""
import cmath
import math


def read_params(path):
    """{name: value} for the scalar lines, 'vco' -> {band: [(v, f)]}, 'pump' -> [(v, gup, gdn)]."""
    p = {"vco": {}, "pump": []}
    with open(path) as f:
        for line in f:
            tok = line.split()
            if not tok or tok[0].startswith("#"):
                continue
            if tok[0] == "vco":
                p["vco"].setdefault(int(tok[1]), []).append((float(tok[2]), float(tok[3])))
            elif tok[0] == "pump":
                p["pump"].append((float(tok[1]), float(tok[2]), float(tok[3])))
            else:
                try:
                    p[tok[0]] = float(tok[1])
                except (IndexError, ValueError):
                    p[tok[0]] = " ".join(tok[1:])
    for b in p["vco"]:
        p["vco"][b].sort()
    p["pump"].sort()
    return p


def interp(x, xs, ys):
    """Linear between points, the end segments carried on beyond them (as the model does)."""
    k = 0
    while k < len(xs) - 2 and x > xs[k + 1]:
        k += 1
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


def kvco(p, band, v):
    pts = p["vco"][band]
    k = 0
    while k < len(pts) - 2 and v > pts[k + 1][0]:
        k += 1
    (v0, f0), (v1, f1) = pts[k], pts[k + 1]
    return (f1 - f0) / (v1 - v0)


def cvar(p, v):
    vm = p["vdd"] / 2
    if v <= 0.4:
        return p["cvar_0v4"]
    if v <= vm:
        return p["cvar_0v4"] + (p["cvar_mid"] - p["cvar_0v4"]) * (v - 0.4) / (vm - 0.4)
    if v <= 1.3:
        return p["cvar_mid"] + (p["cvar_1v3"] - p["cvar_mid"]) * (v - vm) / (1.3 - vm)
    return p["cvar_1v3"]


def icp(p, v, code="01"):
    vs = [a for a, _, _ in p["pump"]]
    vs_c = min(max(v, vs[0]), vs[-1])
    gup = interp(vs_c, vs, [b for _, b, _ in p["pump"]])
    gdn = interp(vs_c, vs, [c for _, _, c in p["pump"]])
    return 0.5 * (p[f"i_up_{code}"] * gup + p[f"i_dn_{code}"] * gdn)


def z_filter(p, s, v):
    """vctrl / i into vcp (ohm), the three node equations solved for v3."""
    r1, c1, r3 = p["r1"], p["c1"], p["r3"]
    c2t = p["c2"] + p["cw_vcp"]
    c3t = p["c3"] + p["cw_vctrl"] + cvar(p, v)
    y1 = 1 / r1 + s * c1                 # node v1: v1 = v2 / (R1 y1)
    y3 = 1 / r3 + s * c3t                # node v3: v3 = v2 / (R3 y3)
    y2 = 1 / r1 + 1 / r3 + s * c2t - 1 / (r1 * r1 * y1) - 1 / (r3 * r3 * y3)
    return (1 / y2) / (r3 * y3)


def open_loop(p, band, v, n=24, code="01"):
    """G(f) as a function of frequency in Hz, with its parts."""
    i = icp(p, v, code)
    kv = kvco(p, band, v)
    delay = 0.5 / p["f_ref"] + p["t_mmd"]

    def g(f):
        s = 2j * math.pi * f
        return i * z_filter(p, s, v) * kv / (s * n) * cmath.exp(-s * delay)
    return g, i, kv, delay


def bandwidth_margin(p, band, v, n=24, code="01"):
    """(loop_bw Hz, phase_margin deg, Icp A, Kvco Hz/V, delay s): |G| = 1 by bisection in log f."""
    g, i, kv, delay = open_loop(p, band, v, n, code)
    lo, hi = 1e3, 1e9
    if not (abs(g(lo)) > 1 > abs(g(hi))):
        raise ValueError(f"|G| does not cross 1 between {lo:g} and {hi:g} Hz")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(g(mid)) > 1:
            lo = mid
        else:
            hi = mid
    fc = math.sqrt(lo * hi)
    # arg G, unwrapped: the filter's (between -180 and 0 deg), -90 deg of the VCO's integration,
    # and the delay's -w delay
    w = 2 * math.pi * fc
    pm = 180 + math.degrees(cmath.phase(z_filter(p, 1j * w, v))) - 90 - math.degrees(w * delay)
    return fc, pm, i, kv, delay
