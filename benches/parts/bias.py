"""Bias bench (architecture: bias row; DR-6): start-up and consumers.

(a) Start-up: the bias with a stand-in diode on each of its six outputs, vdd ramped from 0 to the
    corner's vdd in 1 ns, 1 us and 100 us. 1 ns: the ramp couples through every capacitance at
    once and can leave the core in its zero-current state; 1 us: a regulator's usual ramp;
    100 us: the supply creeps through the level where the start-up device barely conducts, the
    case that a start-up which only reacts to a fast edge misses. Each run holds vdd for 5 us (20 us
    after the slow ramp) and every output's current at the end must lie within 20 % of its value in
    the operating point (.op) at the full vdd, which must itself exceed 10 uA. Prints
    bias_start_ok (1 or 0) and bias_start_worst_pct (worst deviation).
(b) Consumers (DR-6): the bias drives the real leaves' ib pins where the leaf exists (cp, vco with
    its coil, cml23 and cml2cmos on the tank, the divider's cml2cmos_hi on cml23, dcc on the output
    cml2cmos), else a diode-connected PMOS (W 2, L 1) stand-in; .op at the corner's vdd.
    Prints ib_cp_ua, ib_vco_ua, ib_cml_ua, ib_div_ua, ib_buf_ua, ib_dcc_ua, bias_power_mw (the
    bias cell's own supply pin; the six sink currents flow from the consumers' supply pins and
    count in the consumers), bias_sink_total_ua, and bias_pd_max_ua (largest output current with
    pd = 1).
The pump's and the PFD's decks are in the pump bench (benches/parts/pump.py).
"""
import re

from spice import BenchError, run_many, show

STANDIN = "sky130_fd_pr__pfet_01v8 W=2 L=1"
OUTS = ["ib_cp", "ib_vco", "ib_cml", "ib_div", "ib_buf", "ib_dcc"]
RAMPS = [("1n", 1e-9, 5e-6), ("1u", 1e-6, 5e-6), ("100u", 100e-6, 20e-6)]


def _has(ctx, cell):
    with open(ctx.netlist) as f:
        return re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", f.read()) is not None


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
        if _has(ctx, "cml2cmos_hi"):
            L += ["Xdiv vdd 0 c_ib_div cp_o cn_o dvo dvob cml2cmos_hi"]
            used["ib_div"] = "cml2cmos_hi"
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


def jobs(ctx):
    """The part's decks; they need nothing from the other parts (the part starts with the
    bench, beside the VCO part: benches/bench.py, NEEDS)."""
    jobs = []
    for tag, tr, hold in RAMPS:
        jobs.append((f"bias_start_{tag}", _start_deck(ctx, tr, hold),
                     [f"tr_{o}" for o in OUTS], ()))
    cbody, used = _consumer_deck(ctx)
    inc = ("circuits/coil.spice",) if "ib_vco" in used else ()
    jobs.append(("bias_consumers", cbody, [f"c_{o}" for o in OUTS] + ["ibias", "pdmax"], inc))
    return jobs


def measure(ctx, prev):
    res = run_many(ctx, jobs(ctx))
    used = _consumer_deck(ctx)[1]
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

    return out
