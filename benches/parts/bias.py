"""Bias, PFD and pump bench (architecture: bias, pfd and cp rows; DR-3, DR-5, DR-6, DR-7).

(a) Start-up: the bias with a stand-in diode on each of its six outputs, vdd ramped from 0 to the
    corner's vdd in 1 ns, 1 us and 100 us. 1 ns: the ramp couples through every capacitance at
    once and can leave the core in its zero-current state; 1 us: a regulator's usual ramp;
    100 us: the supply creeps through the level where the start-up device barely conducts, the
    case that a start-up which only reacts to a fast edge misses. Each run holds vdd for 5 us (20 us
    after the slow ramp) and every output's current at the end must lie within 20 % of its value in
    the operating point (.op) at the full vdd, which must itself exceed 10 uA. Prints
    bias_start_ok (1 or 0) and bias_start_worst_pct (worst deviation).
(b) Consumers (DR-6): the bias drives the real leaves' ib pins where the leaf exists (cp, vco with
    its coil, cml23 and cml2cmos on the tank, the divider's cml2cmos on cml23, dcc on the output
    cml2cmos), else a diode-connected PMOS (W 2, L 1) stand-in; .op at the corner's vdd.
    Prints ib_cp_ua, ib_vco_ua, ib_cml_ua, ib_div_ua, ib_buf_ua, ib_dcc_ua, bias_power_mw (the
    bias cell's own supply pin; the six sink currents flow from the consumers' supply pins and
    count in the consumers), bias_sink_total_ua, and bias_pd_max_ua (largest output current with
    pd = 1).
(c) Pump (bias driving the pump's ib through ib_cp, as in the loop): code 01, vcp held by a source
    and stepped 0.40, 0.55, ... 1.30 V and vdd/2; at each level up alone for 200 ns, then dn alone
    for 200 ns, each averaged over its last 100 ns. Prints icp_up_ua and icp_dn_ua at vdd/2,
    cp_mismatch_pct (largest 100 |Iup - Idn| / mean over 0.4-1.3 V), icp_00_ua, icp_10_ua,
    icp_11_ua (mean of up and dn at vdd/2 for the other codes), r1_kohm (the filter's R1, the same
    device line as in circuits/lpf.spice, measured in the deck with 1 V across), icp_r1_v = Icp x R1
    at code 01 (DR-5), cp_power_mw (pump idle, up = dn = 0, the pump's own supply pin).
(d) PFD: the pfd driving the real pump's switch inputs (20 fF of wire each), ref and div at
    100 MHz. Coincident edges: pfd_reset_ps = the time up and dn are both above vdd/2. Then
    pfd_refd_ns, pfd_divd_ns (ref to refd, div to divd, 50 % to 50 %), pfd_power_mw.
"""
import os
import re

from spice import BenchError, run_many, show

STANDIN = "sky130_fd_pr__pfet_01v8 W=2 L=1"
OUTS = ["ib_cp", "ib_vco", "ib_cml", "ib_div", "ib_buf", "ib_dcc"]
RAMPS = [("1n", 1e-9, 5e-6), ("1u", 1e-6, 5e-6), ("100u", 100e-6, 20e-6)]
VCP_LEVELS = [0.40, 0.55, 0.70, 0.85, 1.00, 1.15, 1.30]
T_PHASE = 200e-9   # up alone, then dn alone, at each vcp level
T_SETTLE = 2e-6    # supply ramp and bias settling before the first level


def _has(ctx, cell):
    with open(ctx.netlist) as f:
        return re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", f.read()) is not None


def _r1_line(ctx):
    """The filter's R1 device line, moved between nodes r1a and 0 (circuits/lpf.spice)."""
    path = os.path.join(ctx.root, "circuits", "lpf.spice")
    with open(path) as f:
        for line in f:
            tok = line.split("$")[0].split()
            if tok and tok[0].upper() == "XR1" and len(tok) >= 5 and "res_high_po" in tok[4]:
                return " ".join(["XR1m", "r1a", "0", "0"] + tok[4:])
    raise BenchError(f"no res_high_po device XR1 in {path}: cannot measure R1 for icp_r1_v")


def _start_deck(ctx, tr, hold):
    v = ctx.vdd
    # DC value: the full vdd for the .op reference; the transient follows the ramp from 0
    lines = [f"Vdd vdd 0 DC {v} PWL(0 0 {tr:g} {v})", "Vpd pd 0 0",
             "Xb vdd 0 pd " + " ".join(f"o_{o}" for o in OUTS) + " bias"]
    for o in OUTS:
        lines.append(f"Vm_{o} vdd a_{o} 0")
        lines.append(f"Xd_{o} o_{o} o_{o} a_{o} a_{o} {STANDIN} $ stand-in consumer diode")
    tstop = tr + hold
    ctl = ["op"] + [f"let dc_{o} = i(vm_{o})" for o in OUTS]
    ctl += [f"print dc_{o}" for o in OUTS]
    ctl += [f"tran {min(tr / 20, 1e-9):g} {tstop:g} 0 {max(tr / 200, 5e-9):g}"]
    ctl += [f"meas tran tr_{o} find i(vm_{o}) at={tstop:g}" for o in OUTS]
    return "\n".join(lines + [".option method=trap", ".control", *ctl, ".endc"])


def _consumer_deck(ctx):
    v = ctx.vdd
    L = [f"Vdd vdd 0 {v}", f"Vddb vddb 0 {v}", "Vpd pd 0 0",
         "Xb vddb 0 pd " + " ".join(f"o_{o}" for o in OUTS) + " bias"]
    for o in OUTS:
        L.append(f"Vm_{o} o_{o} c_{o} 0")
    used = {}
    # cp: code 01, idle, vcp at vdd/2
    if _has(ctx, "cp"):
        L += ["Vcp vcp 0 {vdd/2}", "Xcp vdd 0 0 vdd 0 vdd 0 c_ib_cp vdd 0 vcp cp"]
        used["ib_cp"] = "cp"
    # vco on its coil, band 0, vctrl at vdd/2; the tank feeds cml23 and the output cml2cmos
    tank = _has(ctx, "vco")
    if tank:
        L += ["Vvc vctrl 0 {vdd/2}", "Xvco vdd 0 c_ib_vco vctrl 0 0 0 ct tp tn vco",
              "Xcoil 0 tp tn ct coil"]
        used["ib_vco"] = "vco"
    if tank and _has(ctx, "cml23"):
        L += ["Xcml vdd 0 c_ib_cml tp tn 0 0 cp_o cn_o mo cml23"]
        used["ib_cml"] = "cml23"
        if _has(ctx, "cml2cmos"):
            L += ["Xdiv vdd 0 c_ib_div cp_o cn_o dvo dvob cml2cmos"]
            used["ib_div"] = "cml2cmos"
    if tank and _has(ctx, "cml2cmos"):
        L += ["Xbuf vdd 0 c_ib_buf tp tn bo bob cml2cmos"]
        used["ib_buf"] = "cml2cmos"
        if _has(ctx, "dcc"):
            # trim at mid-code (t5 = 1, t4..t0 = 0), chop = 0
            L += ["Xdcc vdd 0 c_ib_dcc bo 0 0 0 0 0 vdd 0 out outb cmp dcc"]
            used["ib_dcc"] = "dcc"
    for o in OUTS:
        if o not in used:
            L.append(f"Xs_{o} c_{o} c_{o} vdd vdd {STANDIN} $ stand-in consumer diode")
    ctl = ["op"] + [f"let c_{o} = i(vm_{o})" for o in OUTS] + ["let ibias = i(vddb)"]
    ctl += [f"print c_{o}" for o in OUTS] + ["print ibias"]
    ctl += ["alter Vpd {}".format(v), "op"]
    ctl += [f"let pd_{o} = abs(i(vm_{o}))" for o in OUTS]
    ctl += ["let pdmax = " + "max(" * (len(OUTS) - 1) + f"pd_{OUTS[0]}"
            + "".join(f", pd_{o})" for o in OUTS[1:])]
    ctl += ["print pdmax"]
    body = "\n".join(L + [".control", *ctl, ".endc"])
    return body, used


def _pump_deck(ctx, r1):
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
Vpd pd 0 0
Xb vdd 0 pd ibcp o2 o3 o4 o5 o6 bias
* the five other outputs into stand-in diodes
Xs2 o2 o2 vdd vdd {STANDIN}
Xs3 o3 o3 vdd vdd {STANDIN}
Xs4 o4 o4 vdd vdd {STANDIN}
Xs5 o5 o5 vdd vdd {STANDIN}
Xs6 o6 o6 vdd vdd {STANDIN}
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
* wire load
Cw1 up 0 20f
* wire load
Cw2 upb 0 20f
* wire load
Cw3 dn 0 20f
* wire load
Cw4 dnb 0 20f
* lock detector inputs: a flop's clock pin and 20 fF of wire
Crd refd 0 25f
Cdd divd 0 25f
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


def jobs(ctx):
    """The part's decks; they need nothing from the other parts (the divider part queues them
    ahead, spice.prefetch)."""
    jobs = []
    for tag, tr, hold in RAMPS:
        jobs.append((f"bias_start_{tag}", _start_deck(ctx, tr, hold),
                     [f"tr_{o}" for o in OUTS], ()))
    cbody, used = _consumer_deck(ctx)
    inc = ("circuits/coil.spice",) if "ib_vco" in used else ()
    jobs.append(("bias_consumers", cbody, [f"c_{o}" for o in OUTS] + ["ibias", "pdmax"], inc))
    pbody, levels, codes = _pump_deck(ctx, _r1_line(ctx))
    n = len(codes)
    jobs.append(("bias_pump", pbody, [f"iup{k}" for k in range(n)] + [f"idn{k}" for k in range(n)]
                 + ["ir1", "ivcp_idle"], ()))
    jobs.append(("bias_pfd", _pfd_deck(ctx),
                 ["tu_r", "td_r", "tu_f", "td_f", "refd_d", "divd_d", "ipfd"], ()))
    return jobs


def measure(ctx, prev):
    res = run_many(ctx, jobs(ctx))
    used = _consumer_deck(ctx)[1]
    n = len(_pump_deck(ctx, _r1_line(ctx))[2])
    out = {}

    # (a) start-up
    worst = 0.0
    ok = 1
    for (tag, _, _), r in zip(RAMPS, res[:3]):
        for o in OUTS:
            dc = abs(r.get(f"dc_{o}", float("nan")))
            if dc != dc:
                raise BenchError(f"bias_start_{tag}: no operating-point value for {o}")
            got = abs(r[f"tr_{o}"])
            if dc < 10e-6:
                ok = 0
                dev = 100.0
            else:
                dev = 100 * abs(got - dc) / dc
            worst = max(worst, dev)
            if dev > 20:
                ok = 0
    show("bias_start_ok", ok, "{:.0f}")
    show("bias_start_worst_pct", worst)
    out.update(bias_start_ok=ok, bias_start_worst_pct=worst)

    # (b) consumers
    r = res[3]
    tot = 0.0
    for o in OUTS:
        i = abs(r[f"c_{o}"]) * 1e6
        tot += i
        show(f"{o}_ua", i)
        out[f"{o}_ua"] = i
    pw = abs(r["ibias"]) * ctx.vdd * 1e3
    show("bias_power_mw", pw)
    show("bias_sink_total_ua", tot)
    show("bias_pd_max_ua", r["pdmax"] * 1e6)
    out.update(bias_power_mw=pw, bias_sink_total_ua=tot, bias_pd_max_ua=r["pdmax"] * 1e6,
               consumers={o: used.get(o, "stand-in") for o in OUTS})
    print("bias: consumers " + ", ".join(f"{o}={used.get(o, 'stand-in')}" for o in OUTS), flush=True)

    # (c) pump
    r = res[4]
    iup = [r[f"iup{k}"] * 1e6 for k in range(n)]
    idn = [-r[f"idn{k}"] * 1e6 for k in range(n)]
    if min(iup + idn) <= 0:
        raise BenchError("bias_pump: a pump current has the wrong sign or is zero")
    nl = len(VCP_LEVELS)
    mism = [100 * abs(u - d) / ((u + d) / 2) for u, d in zip(iup[:nl], idn[:nl])]
    for vc, u, d in zip(VCP_LEVELS, iup, idn):
        print(f"bias: vcp {vc:.2f} V  up {u:.2f} uA  dn {d:.2f} uA", flush=True)
    k_mid = nl
    icp = (iup[k_mid] + idn[k_mid]) / 2
    r1 = 1.0 / abs(r["ir1"])
    show("icp_up_ua", iup[k_mid])
    show("icp_dn_ua", idn[k_mid])
    show("cp_mismatch_pct", max(mism))
    for j, name in enumerate(["00", "10", "11"]):
        k = nl + 1 + j
        show(f"icp_{name}_ua", (iup[k] + idn[k]) / 2)
        out[f"icp_{name}_ua"] = (iup[k] + idn[k]) / 2
    show("r1_kohm", r1 / 1e3)
    show("icp_r1_v", icp * 1e-6 * r1)
    cpw = abs(r["ivcp_idle"]) * ctx.vdd * 1e3
    show("cp_power_mw", cpw)
    out.update(icp_up_ua=iup[k_mid], icp_dn_ua=idn[k_mid], cp_mismatch_pct=max(mism),
               r1_kohm=r1 / 1e3, icp_r1_v=icp * 1e-6 * r1, cp_power_mw=cpw,
               icp_ua=icp)

    # (d) pfd
    r = res[5]
    ov = min(r["tu_f"], r["td_f"]) - max(r["tu_r"], r["td_r"])
    if ov <= 0:
        raise BenchError("bias_pfd: up and dn do not overlap with coincident edges (dead zone)")
    show("pfd_reset_ps", ov * 1e12)
    show("pfd_refd_ns", r["refd_d"] * 1e9)
    show("pfd_divd_ns", r["divd_d"] * 1e9)
    show("pfd_power_mw", abs(r["ipfd"]) * ctx.vdd * 1e3)
    out.update(pfd_reset_ps=ov * 1e12, pfd_refd_ns=r["refd_d"] * 1e9,
               pfd_divd_ns=r["divd_d"] * 1e9, pfd_power_mw=abs(r["ipfd"]) * ctx.vdd * 1e3)
    return out
