"""Pump bench: the PFD and the charge pump on transistors (architecture: pfd and cp rows; DR-5,
DR-7, R-3, R-6). `python3 benches/bench.py pump` at $SIGNOFF_CORNER.

(a) Pump currents (the bias driving the pump's ib through ib_cp, as in the loop): code 01, vcp held
    by a source and stepped 0.40, 0.55, ... 1.30 V and vdd/2; at each level up alone for 200 ns,
    then dn alone for 200 ns, each averaged over its last 100 ns. Prints icp_up_ua and icp_dn_ua at
    vdd/2, cp_mismatch_pct (largest 100 |Iup - Idn| / mean over 0.4-1.3 V), icp_00_ua, icp_10_ua,
    icp_11_ua (mean of up and dn at vdd/2 for the other codes), r1_kohm (the filter's R1, the same
    device line as in circuits/lpf.spice, measured in the deck with 1 V across), icp_r1_v = Icp x R1
    at code 01 (DR-5), cp_power_mw (pump idle, up = dn = 0, the pump's own supply pin).
(b) PFD: the pfd driving the real pump's switch inputs (20 fF of wire each), ref and div at
    100 MHz. Coincident edges: pfd_reset_ps = the time up and dn are both above vdd/2 (0 or less:
    no overlap, printed as measured). Then pfd_refd_ns, pfd_divd_ns (ref to refd, div to divd,
    50 % to 50 %), pfd_refd_divd_diff_ps = |refd delay - divd delay|, pfd_power_mw.
(c) Dump hold (R-6): the pump on transistors with the real bias (its ib_cp output into the pump's
    ib), vcp held by a source at 0.4 V, vdd/2 and 1.3 V (one deck each, from the operating point);
    at each code 00, 01, 10, 11 in turn: 150 ns to settle, a 0.4 ns up-alone pulse, 10 ns later
    (the next reference edge) a 0.4 ns dn-alone pulse, 10 ns more. cp_dump_dev_mv = the largest
    |v(xcp.dump) - v(vcp)| from each pulse's start to the next 10 ns reference edge, over all codes
    and levels (each level's worst printed beside it, cp_dump_dev_LEVEL_mv).
(d) Linearity and dead zone (R-6): pfd, pump (code 01, real bias) and the real filter
    (circuits/lpf.spice), the varactors' load on vctrl a 1.5 pF capacitor (their load at
    vctrl = vdd/2, as circuits/lpf.spice takes it), the filter preset by .ic at vcp = 0.4 V,
    vdd/2 and 1.3 V (one deck each; a cycle's net charge moves vcp by under 1 mV on 150 pF).
    ref and div at 100 MHz, each through a CMOS inverter pair of kit devices (as the MASH's flop
    output and the divider's cml2cmos output drive them). div's rising edge is offset from ref's
    by each of OFFSETS_PS in turn, each held N_HOLD cycles (by count); the net charge into vcp of
    the last cycle of each (the integral of the current through a 0 V source in series with the
    pump's output, from 2 ns before the ref edge over one 10 ns period) against the offset.
    The deck sets chgtol = 1e-16: at ngspice's default (1e-14 C, ten times a 5 ps charge) the
    step control let a cycle's charge err by up to 1.3 fC against a run at a 2 ps step; at 1e-16
    it agrees with that run within 0.15 fC (design runs of the pump helper, tt, offsets 0, +-2, +-5).
    Prints, per level, cp_lin_gain_LEVEL_ua (least-squares slope, charge over offset, in uA),
    cp_lin_dev_LEVEL_pct (largest deviation from the fitted line over +/-0.5 ns as a share of
    Icp x 0.5 ns, Icp from (a) at code 01 and vdd/2), pfd_dead_zone_LEVEL_ps (the least |offset|
    from which every larger offset's charge has the sign of the offset; 0 if every tested offset's
    has), and the worst of the three as cp_lin_gain_ua (the smallest), cp_lin_dev_pct and
    pfd_dead_zone_ps.
"""
import os

from spice import BenchError, pfd_pump_loads, run_many, show
from parts.bias import STANDIN

VCP_LEVELS = [0.40, 0.55, 0.70, 0.85, 1.00, 1.15, 1.30]
T_PHASE = 200e-9   # up alone, then dn alone, at each vcp level
T_SETTLE = 2e-6    # supply ramp and bias settling before the first level

HOLD_LEVELS = [("0v4", 0.4), ("mid", None), ("1v3", 1.3)]   # None: vdd/2
CODES = [("00", 0, 0), ("01", 1, 0), ("10", 0, 1), ("11", 1, 1)]   # (name, icp0, icp1)
T_HOLD_SETTLE = 150e-9   # after each code change, before its pulses
T_REF = 10e-9            # reference period (100 MHz)
T_PULSE = 0.4e-9         # one-sided pulse: the MASH's phase step
T_EDGE = 30e-12

# 1 to 5 ps steps near zero, so that a dead zone of 5 ps (about 1 fC at 190 uA) is resolved
OFFSETS_PS = [0, 1, -1, 2, -2, 3, -3, 5, -5, 10, -10, 20, -20, 50, -50, 100, -100, 150, -150,
              200, -200, 300, -300, 400, -400, 500, -500]
N_HOLD = 2        # cycles at each offset; the last one is measured
N_WARM = 3        # cycles at offset 0 after the PFD's enable, not measured
CVAR = "1.5p"     # the varactors' load on vctrl at vdd/2 (circuits/lpf.spice)
T_FIRST = 5e-9    # first ref edge; en rises at 3 ns and is retimed on it


def _r1_line(ctx):
    """The filter's R1 device line, moved between nodes r1a and 0 (circuits/lpf.spice)."""
    path = os.path.join(ctx.root, "circuits", "lpf.spice")
    with open(path) as f:
        for line in f:
            tok = line.split("$")[0].split()
            if tok and tok[0].upper() == "XR1" and len(tok) >= 5 and "res_high_po" in tok[4]:
                return " ".join(["XR1m", "r1a", "0", "0"] + tok[4:])
    raise BenchError(f"no res_high_po device XR1 in {path}: cannot measure R1 for icp_r1_v")


def _pump_deck(ctx, r1):
    """(a): the pump's currents over vcp and the codes, R1, idle power."""
    v = ctx.vdd
    levels = VCP_LEVELS + [v / 2]
    codes = [("01", 1, 0)] * len(levels) + [("00", 0, 0), ("10", 0, 1), ("11", 1, 1)]
    vcps = levels + [v / 2] * 3
    t = T_SETTLE
    e = 50e-12
    pv, pu, pd, p0, p1 = [(0, v / 2)], [(0, 0)], [(0, 0)], [(0, v)], [(0, 0)]
    meas = []
    # idle window for the pump's own power, last 0.5 us of the settling time
    meas.append(f"meas tran ivcp_idle avg i(vdd_cp) from={T_SETTLE - 0.5e-6:g} to={T_SETTLE:g}")
    for k, (vc, (name, c0, c1)) in enumerate(zip(vcps, codes)):
        t0 = t
        pv += [(t0, pv[-1][1]), (t0 + e, vc)]
        p0 += [(t0, p0[-1][1]), (t0 + e, c0 * v)]
        p1 += [(t0, p1[-1][1]), (t0 + e, c1 * v)]
        pu += [(t0, 0), (t0 + e, v), (t0 + T_PHASE, v), (t0 + T_PHASE + e, 0)]
        pd += [(t0 + T_PHASE, 0), (t0 + T_PHASE + e, v), (t0 + 2 * T_PHASE, v),
               (t0 + 2 * T_PHASE + e, 0)]
        meas.append(f"meas tran iup{k} avg i(vcpsrc) from={t0 + T_PHASE / 2:g} to={t0 + T_PHASE:g}")
        meas.append(f"meas tran idn{k} avg i(vcpsrc) from={t0 + 1.5 * T_PHASE:g} "
                    f"to={t0 + 2 * T_PHASE:g}")
        t = t0 + 2 * T_PHASE + 20e-9
    def pwl(pts):
        return "PWL(" + " ".join(f"{a:.6g} {b:.6g}" for a, b in pts) + ")"
    inv = lambda pts: [(a, v - b) for a, b in pts]
    body = f"""* supplies: the bias and the pump on separate pins (power of each)
Vdd vdd 0 PWL(0 0 1u {v})
Vdd_cp vddc 0 PWL(0 0 1u {v})
{_bias_lines()}
Vup up 0 {pwl(pu)}
Vupb upb 0 {pwl(inv(pu))}
Vdn dn 0 {pwl(pd)}
Vdnb dnb 0 {pwl(inv(pd))}
Vi0 icp0 0 {pwl(p0)}
Vi1 icp1 0 {pwl(p1)}
Vcal cal 0 0
Vcpsrc vcp 0 {pwl(pv)}
Xcp vddc 0 up upb dn dnb cal ibcp icp0 icp1 vcp cp
* the filter's R1, the same device line as circuits/lpf.spice, with 1 V across
{r1}
Vr1 r1a 0 1
.option method=trap
.control
tran 0.1n {t:g} 0 5n
{chr(10).join(meas)}
meas tran ir1 avg i(vr1) from=0.5u to=1u
.endc"""
    return body, levels, codes


def _pfd_deck(ctx):
    """(b): reset overlap on coincident edges, refd/divd delays, power."""
    v = ctx.vdd
    body = f"""Vdd vdd 0 {v}
Vddp vddp 0 {v}
Ven en 0 PWL(0 0 3n 0 3.05n {v})
Vref ref 0 PULSE(0 {v} 5n 30p 30p 4.97n 10n)
Vdiv div 0 PULSE(0 {v} 5n 30p 30p 4.97n 10n)
Xp vddp 0 en ref div up upb dn dnb refd divd pfd
* the real pump as the load of up/upb/dn/dnb, with 20 fF of wire on each
Iib ib 0 20u
Vcp vcp 0 {v / 2}
Xcp vdd 0 up upb dn dnb 0 ib vdd 0 vcp cp
{pfd_pump_loads()}
.option method=trap
.control
tran 2p 60n
meas tran tu_r when v(up)={v / 2} rise=3
meas tran td_r when v(dn)={v / 2} rise=3
meas tran tu_f when v(up)={v / 2} fall=3
meas tran td_f when v(dn)={v / 2} fall=3
meas tran refd_d trig v(ref) val={v / 2} rise=4 targ v(refd) val={v / 2} rise=4
meas tran divd_d trig v(div) val={v / 2} rise=4 targ v(divd) val={v / 2} rise=4
meas tran ipfd avg i(vddp) from=20n to=60n
.endc"""
    return body


def _pwl(pts):
    return "PWL(" + " ".join(f"{a:.6g} {b:.6g}" for a, b in pts) + ")"


def _bias_lines():
    """The real bias with its ib_cp output on node ibcp, the other five into stand-in diodes."""
    return "\n".join(["Xb vdd 0 pd ibcp o2 o3 o4 o5 o6 bias", "Vpd pd 0 0"]
                     + [f"Xs{k} o{k} o{k} vdd vdd {STANDIN} $ stand-in consumer diode"
                        for k in range(2, 7)])


def _hold_deck(ctx, tag, level):
    """(c): one vcp level, the four codes in turn, an up-alone then a dn-alone 0.4 ns pulse."""
    v = ctx.vdd
    vc = v / 2 if level is None else level
    e = T_EDGE
    pu, pd = [(0, 0)], [(0, 0)]
    p0, p1 = [(0, CODES[0][1] * v)], [(0, CODES[0][2] * v)]
    meas, t = [], 0.0
    for k, (name, c0, c1) in enumerate(CODES):
        if k:
            p0 += [(t, p0[-1][1]), (t + e, c0 * v)]
            p1 += [(t, p1[-1][1]), (t + e, c1 * v)]
        tu = t + T_HOLD_SETTLE
        td = tu + T_REF
        pu += [(tu, 0), (tu + e, v), (tu + T_PULSE, v), (tu + T_PULSE + e, 0)]
        pd += [(td, 0), (td + e, v), (td + T_PULSE, v), (td + T_PULSE + e, 0)]
        meas.append(f"meas tran du{k} max dev from={tu:g} to={tu + T_REF:g}")
        meas.append(f"meas tran dd{k} max dev from={td:g} to={td + T_REF:g}")
        t = td + T_REF
    inv = lambda pts: [(a, v - b) for a, b in pts]
    body = f"""* dump hold at vcp = {vc:.3g} V: the real bias into the pump's ib, vcp held by a source
Vdd vdd 0 {v}
{_bias_lines()}
Vup up 0 {_pwl(pu)}
Vupb upb 0 {_pwl(inv(pu))}
Vdn dn 0 {_pwl(pd)}
Vdnb dnb 0 {_pwl(inv(pd))}
Vi0 icp0 0 {_pwl(p0)}
Vi1 icp1 0 {_pwl(p1)}
Vcal cal 0 0
Vcp vcp 0 {vc}
Xcp vdd 0 up upb dn dnb cal ibcp icp0 icp1 vcp cp
.option method=trap
.control
tran 5p {t:g} 0 0.2n
let dev = abs(v(xcp.dump) - v(vcp))
{chr(10).join(meas)}
.endc"""
    expect = [f"du{k}" for k in range(len(CODES))] + [f"dd{k}" for k in range(len(CODES))]
    return (f"pump_hold_{tag}", body, expect, ())


def _lin_times(ctx):
    n = N_WARM + len(OFFSETS_PS) * N_HOLD
    offs = [0.0] * N_WARM + [o * 1e-12 for o in OFFSETS_PS for _ in range(N_HOLD)]
    return n, offs


def _lin_deck(ctx, tag, level):
    """(d): pfd + pump + filter at one vcp level, div offset from ref by each of OFFSETS_PS."""
    v = ctx.vdd
    vc = v / 2 if level is None else level
    e = T_EDGE
    n, offs = _lin_times(ctx)
    pr, pv = [(0, 0)], [(0, 0)]
    for k in range(n):
        t = T_FIRST + k * T_REF
        pr += [(t, 0), (t + e, v), (t + T_REF / 2, v), (t + T_REF / 2 + e, 0)]
        td = t + offs[k]
        pv += [(td, 0), (td + e, v), (td + T_REF / 2, v), (td + T_REF / 2 + e, 0)]
    meas = []
    for j in range(len(OFFSETS_PS)):
        k = N_WARM + j * N_HOLD + N_HOLD - 1
        t = T_FIRST + k * T_REF
        meas.append(f"meas tran q{j} integ i(vm) from={t - 2e-9:g} to={t - 2e-9 + T_REF:g}")
    tstop = T_FIRST + (n - 1) * T_REF + T_REF - 2e-9
    drv = []
    for s in ("r", "d"):
        drv += [f"XP1{s} {s}1 {s}0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 $ first inverter",
                f"XN1{s} {s}1 {s}0 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $ first inverter",
                f"XP2{s} {s}2 {s}1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 $ output inverter",
                f"XN2{s} {s}2 {s}1 0 0 sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 $ output inverter"]
    body = f"""* linearity at vcp = {vc:.3g} V: pfd, pump (code 01, real bias), filter
Vdd vdd 0 {v}
{_bias_lines()}
Ven en 0 PWL(0 0 3n 0 3.05n {v})
Vrs r0 0 {_pwl(pr)}
Vds d0 0 {_pwl(pv)}
* ref and div through a CMOS inverter pair each (r2 = ref, d2 = div)
{chr(10).join(drv)}
Xp vdd 0 en r2 d2 up upb dn dnb refd divd pfd
Crd refd 0 25f
Cdd divd 0 25f
Xcp vdd 0 up upb dn dnb 0 ibcp vdd 0 vcpp cp
* the pump's output current into the filter
Vm vcpp vcp 0
Xf 0 vcp vctrl lpf
* the varactors' load on vctrl
Cvar vctrl 0 {CVAR}
.ic v(vcp)={vc} v(xf.nz)={vc} v(vctrl)={vc}
* chgtol: a cycle's charge must be right to a tenth of a fC (the default 1e-14 C is 10 fC)
.option method=trap chgtol=1e-16
.control
tran 5p {tstop:g} 0 20p
{chr(10).join(meas)}
meas tran vcp_end find v(vcp) at={tstop:g}
.endc"""
    expect = [f"q{j}" for j in range(len(OFFSETS_PS))] + ["vcp_end"]
    return (f"pump_lin_{tag}", body, expect, ())


def jobs(ctx):
    jobs = [("pump_dc", _pump_deck(ctx, _r1_line(ctx))[0],
             [f"iup{k}" for k in range(11)] + [f"idn{k}" for k in range(11)]
             + ["ir1", "ivcp_idle"], ()),
            ("pump_pfd", _pfd_deck(ctx),
             ["tu_r", "td_r", "tu_f", "td_f", "refd_d", "divd_d", "ipfd"], ())]
    jobs += [_hold_deck(ctx, tag, lv) for tag, lv in HOLD_LEVELS]
    jobs += [_lin_deck(ctx, tag, lv) for tag, lv in HOLD_LEVELS]
    return jobs


def _fit(xs, ys):
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    return my - b * mx, b


def _dead_zone(offs, qs):
    """The least tested |offset| from which every larger offset's charge has the offset's sign."""
    bad = [abs(o) for o, q in zip(offs, qs) if o != 0 and (q > 0) != (o > 0)]
    if not bad:
        return 0.0
    worst = max(bad)
    above = sorted({abs(o) for o in offs if abs(o) > worst})
    # none above: every offset up to the largest tested has a wrong sign somewhere; printed as
    # twice the largest tested offset (beyond the tested range), so that the row fails
    return float(above[0]) if above else 2.0 * max(abs(o) for o in offs)


def measure(ctx, prev):
    js = jobs(ctx)
    res = run_many(ctx, js)
    out = {}
    n = 11
    nl = len(VCP_LEVELS)

    # (a) pump currents
    r = res[0]
    iup = [r[f"iup{k}"] * 1e6 for k in range(n)]
    idn = [-r[f"idn{k}"] * 1e6 for k in range(n)]
    if min(iup + idn) <= 0:
        raise BenchError("pump_dc: a pump current has the wrong sign or is zero")
    mism = [100 * abs(u - d) / ((u + d) / 2) for u, d in zip(iup[:nl], idn[:nl])]
    for vc, u, d in zip(VCP_LEVELS, iup, idn):
        print(f"pump: vcp {vc:.2f} V  up {u:.2f} uA  dn {d:.2f} uA", flush=True)
    icp = (iup[nl] + idn[nl]) / 2
    r1 = 1.0 / abs(r["ir1"])
    show("icp_up_ua", iup[nl])
    show("icp_dn_ua", idn[nl])
    show("cp_mismatch_pct", max(mism))
    for j, name in enumerate(["00", "10", "11"]):
        k = nl + 1 + j
        show(f"icp_{name}_ua", (iup[k] + idn[k]) / 2)
        out[f"icp_{name}_ua"] = (iup[k] + idn[k]) / 2
    show("r1_kohm", r1 / 1e3)
    show("icp_r1_v", icp * 1e-6 * r1)
    cpw = abs(r["ivcp_idle"]) * ctx.vdd * 1e3
    show("cp_power_mw", cpw)
    out.update(icp_up_ua=iup[nl], icp_dn_ua=idn[nl], cp_mismatch_pct=max(mism),
               r1_kohm=r1 / 1e3, icp_r1_v=icp * 1e-6 * r1, cp_power_mw=cpw, icp_ua=icp)

    # (b) pfd
    r = res[1]
    ov = min(r["tu_f"], r["td_f"]) - max(r["tu_r"], r["td_r"])
    show("pfd_reset_ps", ov * 1e12)
    show("pfd_refd_ns", r["refd_d"] * 1e9)
    show("pfd_divd_ns", r["divd_d"] * 1e9)
    diff = abs(r["refd_d"] - r["divd_d"]) * 1e12
    show("pfd_refd_divd_diff_ps", diff)
    show("pfd_power_mw", abs(r["ipfd"]) * ctx.vdd * 1e3)
    out.update(pfd_reset_ps=ov * 1e12, pfd_refd_ns=r["refd_d"] * 1e9,
               pfd_divd_ns=r["divd_d"] * 1e9, pfd_refd_divd_diff_ps=diff,
               pfd_power_mw=abs(r["ipfd"]) * ctx.vdd * 1e3)

    # (c) dump hold
    worst = 0.0
    for (tag, _), r in zip(HOLD_LEVELS, res[2:5]):
        per = [max(r[f"du{k}"], r[f"dd{k}"]) * 1e3 for k in range(len(CODES))]
        print(f"pump: dump hold at vcp {tag}: " + ", ".join(
            f"code {c[0]} up {r[f'du{k}'] * 1e3:.1f} dn {r[f'dd{k}'] * 1e3:.1f} mV"
            for k, c in enumerate(CODES)), flush=True)
        show(f"cp_dump_dev_{tag}_mv", max(per))
        out[f"cp_dump_dev_{tag}_mv"] = max(per)
        worst = max(worst, max(per))
    show("cp_dump_dev_mv", worst)
    out["cp_dump_dev_mv"] = worst

    # (d) linearity and dead zone
    full = icp * 1e-6 * 0.5e-9
    gains, devs, dzs = [], [], []
    for (tag, _), r in zip(HOLD_LEVELS, res[5:8]):
        qs = [r[f"q{j}"] for j in range(len(OFFSETS_PS))]
        xs = [o * 1e-12 for o in OFFSETS_PS]
        a, b = _fit(xs, qs)
        dev = max(abs(q - (a + b * x)) for x, q in zip(xs, qs)) / full * 100
        dz = _dead_zone(OFFSETS_PS, qs)
        print(f"pump: linearity at vcp {tag} (vcp at the end {r['vcp_end']:.4f} V): " + ", ".join(
            f"{o:+d} ps {q * 1e15:+.2f} fC" for o, q in zip(OFFSETS_PS, qs)), flush=True)
        show(f"cp_lin_gain_{tag}_ua", b * 1e6)
        show(f"cp_lin_dev_{tag}_pct", dev)
        show(f"pfd_dead_zone_{tag}_ps", dz)
        out.update({f"cp_lin_gain_{tag}_ua": b * 1e6, f"cp_lin_dev_{tag}_pct": dev,
                    f"pfd_dead_zone_{tag}_ps": dz})
        gains.append(b * 1e6)
        devs.append(dev)
        dzs.append(dz)
    show("cp_lin_gain_ua", min(gains))
    show("cp_lin_dev_pct", max(devs))
    show("pfd_dead_zone_ps", max(dzs))
    out.update(cp_lin_gain_ua=min(gains), cp_lin_dev_pct=max(devs), pfd_dead_zone_ps=max(dzs))
    return out
