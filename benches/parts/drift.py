"""Drift bench: the VCO's band frozen at one die temperature, vctrl needed at the other.

Band search runs once, at whatever temperature the die has then; the band stays while the link
runs and the die may warm from -40 C to 125 C (or cool back).  At the corner's process and supply,
this part chooses the band as band search does (the band whose frequency at the search voltage
vdd/2 is nearest 2.394 GHz) at -40 C, freezes it, and finds the vctrl that the loop needs at 125 C
for the spread's ends 2.388 and 2.400 GHz; then the reverse (choose at 125 C, hold at -40 C).  The
same data give the case of a search at a fixed 0.85 V instead of vdd/2.

The VCO is simulated exactly as in the VCO part (vco.band_deck: coil model, the tank's real next
stages, kick, time step, start-up pre-level, holds and period counts), with a `.temp` line after the corner's header (ngspice 45 takes the later
`.temp`; a later `.options temp=` is not taken: checked on a res_high_po, a 1 k resistor with
tc1 = 1e-3 and an nfet's current).  The vctrl levels are the VCO part's 0.4-1.3 V in 0.1 V plus
vdd/2 and 0.85 V, so the search voltages are measured, not interpolated.  Only the bands needed are
run: band 3 at both temperatures first, then, at each temperature, the neighbour toward 2.394 GHz
until two adjacent bands bracket it at each search voltage, then each chosen band at the other
temperature (a handful of decks, in parallel through run_many).  The coil model does not move with
temperature (its Q and L are the corner's); the devices, resistors and capacitors do.

Figures (printed):
  drift_vctrl_min_v, drift_vctrl_max_v  lowest / highest vctrl needed over both directions and
                              both spread ends, search at vdd/2; where a frozen band cannot reach
                              a frequency within 0.4-1.3 V nothing is extrapolated: the figure is
                              the bound it runs past (0.4 or 1.3) and drift_reach_ok is 0
  drift_reach_ok              1 if every (direction, spread end) is reached within 0.4-1.3 V
  drift_short_mhz             by how much the frozen band's reach misses the frequency (0 if none)
  drift_mhz                   f(125 C) - f(-40 C) at fixed band and vctrl: the band chosen at
                              -40 C, vctrl = vdd/2 (signed; negative when the VCO slows as it warms)
  drift_mhz_min, drift_mhz_max  the same shift over every band run at both temperatures and every
                              vctrl level
  drift_c2h_band, drift_h2c_band  band chosen at -40 C (held at 125 C) and at 125 C (held at -40 C)
  nodrift_vctrl_min_v, nodrift_vctrl_max_v  vctrl range with no drift (chosen and held at the same
                              temperature, either one), for comparison
  drift_worst_margin_mhz      least reach left (MHz, either direction, either spread end) if the
                              band sat half a step from 2.394 GHz at the search voltage, the worst
                              that the search allows: the measured curves shifted uniformly, a
                              computation on the simulated curves (negative: lock can be lost)
  drift085_vctrl_min_v, drift085_vctrl_max_v, drift085_reach_ok, drift085_short_mhz,
  drift085_worst_margin_mhz   the same with the search at a fixed 0.85 V
  drift_cold_idd_ma, drift_hot_idd_ma  supply current at vctrl 1.3 V of the band chosen at -40 C,
                              at -40 and 125 C; drift_cold_f1v3_ghz, drift_hot_f1v3_ghz its
                              frequency there (R-9: figures that move with the corner's process
                              and supply, printed beside the vctrl figures)
  drift_same_band             1 when band search picks the same band at -40 and 125 C

Where the figures come from (R-9). Each deck includes the corner's header (process and supply)
and sets its own die temperature; a comment line per deck prints the process read from the
header, the supply, the die temperature, three frequencies and the supply current. At tt and ss
the vctrl figures read alike (0.907 / 1.08 V in CI run 3) because band search picks band 4 at both
temperatures at both corners, so the drift figures equal the no-drift ones by construction, and
band 4's curve below 1.0 V is the same at tt and ss within 0.1 MHz: the tank's MIM and MOS
capacitors move in opposite directions with the process (failure note "vco: a fixed MIM capacitor
moved every band by 5 % at ss and ff"). The decks differ where the process and supply bear: the
supply current and the top of the curve (at -40 C, band 4 reaches 2.4299 GHz at tt and 2.4259 at
ss at 1.3 V in CI run 3).
"""
from spice import BenchError, run_many, show

from parts import vco

T_COLD, T_HOT = -40.0, 125.0
F_SEARCH = 2.394e9            # band search aims at the spread's centre (DR-1)
F_ENDS = (2.388e9, 2.400e9)   # the spread's ends
V_LO, V_HI = 0.4, 1.3         # the pump's range
V_FIXED = 0.85                # the proposed fixed search voltage
START_BAND = 3                # nearest band at vdd/2 in the VCO part's tables at tt, ss and ff
MAX_ROUNDS = 6                # a count, not a time: the search needs 3 rounds at most in practice


def levels_for(vdd):
    return sorted(set(vco.VCTRL) | {round(vdd / 2, 4), V_FIXED})


def deck(band, temp, levels):
    """vco.band_deck at die temperature temp, with one more measure: the deck's mean supply
    current over the last hold (vctrl 1.3 V), idd_last_ma, which moves with the corner's process and supply as well as with
    temp (R-9: the figures show that each deck ran at its own corner)."""
    tag = "cold" if temp == T_COLD else "hot"
    name, body, expect, inc = vco.band_deck(band, temp=temp, levels=levels, name=f"drift_b{band}_{tag}")
    t_end = vco._hold_ends(levels)[-1]
    meas = (f"meas tran idd_last avg i(vdd) from={t_end - vco.T_WIN:.4e} to={t_end:.4e}\n"
            "let ma_last = -idd_last * 1e3\n"
            'echo "idd_last_ma = $&ma_last"\n')
    # the band deck saves only the tank's two nodes; this measure reads the supply's current too
    if body.count("save v(outp) v(outn)\n") != 1:
        raise BenchError(f"{name}: the band deck has no single save line to add i(vdd) to")
    body = body.replace("save v(outp) v(outn)\n", "save v(outp) v(outn) i(vdd)\n")
    if body.count(".endc") != 1:
        raise BenchError(f"{name}: the band deck has no single .endc to put the power measure before")
    body = body.replace(".endc", meas + ".endc")
    return name, body, list(expect) + ["idd_last_ma"], inc


def _header_process(path):
    """The process corner that the header's device parameters come from (parameters_fet_XX)."""
    import re
    with open(path) as f:
        m = re.search(r"parameters_fet_(\w+)\.spice", f.read())
    if not m:
        raise BenchError(f"{path}: no parameters_fet_<corner>.spice include: the process is unknown")
    return m.group(1)


def f_at(table, v):
    for vv, f in table:
        if abs(vv - v) < 1e-9:
            return f
    raise BenchError(f"no measured level at vctrl {v} V")


def choose(sims, temp, vs):
    """('band', b) when band search's choice at vs is known from the decks run; ('need', b) else."""
    known = sorted(b for (b, t) in sims if t == temp)
    if not known:
        return ("need", START_BAND)
    fv = {b: f_at(sims[(b, temp)], vs) for b in known}
    for b0, b1 in zip(known, known[1:]):
        if not fv[b0] > fv[b1]:
            raise BenchError(f"at {temp:g} C, band {b1} is not below band {b0} at vctrl {vs} V")
    above = [b for b in known if fv[b] >= F_SEARCH]   # code up = frequency down
    below = [b for b in known if fv[b] < F_SEARCH]
    if not below:
        b = max(above)
        return ("need", b + 1) if b < 7 else ("band", 7)
    if not above:
        b = min(below)
        return ("need", b - 1) if b > 0 else ("band", 0)
    hi, lo = max(above), min(below)
    if lo != hi + 1:
        return ("need", hi + 1)
    return ("band", hi if fv[hi] - F_SEARCH <= F_SEARCH - fv[lo] else lo)


def vctrl_for(table, f):
    """(vctrl, reached, short_hz): interpolated vctrl for f within 0.4-1.3 V, or the bound."""
    pts = sorted(table)
    for (v0, f0), (v1, f1) in zip(pts, pts[1:]):
        if min(f0, f1) <= f <= max(f0, f1) and f1 != f0:
            return v0 + (f - f0) * (v1 - v0) / (f1 - f0), True, 0.0
    flo, fhi = pts[0][1], pts[-1][1]
    if not fhi > flo:
        raise BenchError("tuning curve does not rise with vctrl")
    if f < flo:
        return V_LO, False, flo - f
    return V_HI, False, f - fhi


def step_at(sims, temp, vs, b):
    """Band step at the search voltage: f difference between b and the other band of the pair
    bracketing 2.394 GHz at temp (None when the target lies outside every band)."""
    for nb in (b - 1, b + 1):
        if (nb, temp) in sims:
            fb, fn = f_at(sims[(b, temp)], vs), f_at(sims[(nb, temp)], vs)
            if min(fb, fn) <= F_SEARCH <= max(fb, fn):
                return abs(fb - fn)
    return None


def worst_margin(sims, vs):
    """Margin (Hz) of the frozen band's reach with the band placed as badly as the search allows:
    the band's frequency at vs half a step from 2.394 GHz (a uniform shift of the measured curves,
    as process or coil spread would give; computed from the simulated curves, not simulated)."""
    m = None
    for t_ch, t_run in ((T_COLD, T_HOT), (T_HOT, T_COLD)):
        b = choose(sims, t_ch, vs)[1]
        s = step_at(sims, t_ch, vs, b)
        if s is None:
            return None
        fv = f_at(sims[(b, t_ch)], vs)
        run = sorted(sims[(b, t_run)])
        up = run[-1][1] - fv - (F_ENDS[1] - F_SEARCH) - s / 2
        dn = fv - run[0][1] - (F_SEARCH - F_ENDS[0]) - s / 2
        m = min(up, dn) if m is None else min(m, up, dn)
    return m


def hold(sims, vs):
    """For search voltage vs: each direction's band and the vctrl at both spread ends."""
    rows = []
    for t_ch, t_run in ((T_COLD, T_HOT), (T_HOT, T_COLD)):
        kind, b = choose(sims, t_ch, vs)
        assert kind == "band"
        tab = sims[(b, t_run)]
        for f in F_ENDS:
            v, ok, short = vctrl_for(tab, f)
            rows.append({"t_choose": t_ch, "t_run": t_run, "band": b, "f": f, "v": v,
                         "ok": ok, "short": short, "reach": (tab[0][1], tab[-1][1])})
    return rows


def _need(sims, searches):
    """(band, temperature) decks that the next round needs, given the tables in sims."""
    need = set()
    for vs in searches:
        for t_ch, t_run in ((T_COLD, T_HOT), (T_HOT, T_COLD)):
            kind, b = choose(sims, t_ch, vs)
            if kind == "need":
                need.add((b, t_ch))
            elif (b, t_run) not in sims:
                need.add((b, t_run))
    return need


def first_jobs(ctx):
    """The first round's decks (START_BAND at both temperatures): they need nothing from the
    other parts (the part starts with the bench, beside the VCO part: benches/bench.py, NEEDS)."""
    levels = levels_for(ctx.vdd)
    searches = (round(ctx.vdd / 2, 4), V_FIXED)
    return [deck(b, t, levels) for b, t in sorted(_need({}, searches))]


def measure(ctx, prev):
    levels = levels_for(ctx.vdd)
    searches = (round(ctx.vdd / 2, 4), V_FIXED)
    sims, idd = {}, {}
    for rnd in range(MAX_ROUNDS + 1):
        need = _need(sims, searches)
        if not need:
            break
        if rnd == MAX_ROUNDS:
            raise BenchError(f"band search not settled after {MAX_ROUNDS} rounds of decks")
        need = sorted(need)
        res = run_many(ctx, [deck(b, t, levels) for b, t in need])
        for (b, t), r in zip(need, res):
            tab = [(v, r[f"f_b{b}_{k}"]) for k, v in enumerate(levels)]
            for v, f in tab:
                if not 1.5e9 < f < 3.5e9:
                    raise BenchError(f"band {b} at {t:g} C, vctrl {v} V: {f / 1e9:.3f} GHz is no oscillation")
            sims[(b, t)] = tab
            idd[(b, t)] = r["idd_last_ma"]

    out = {}
    for vs, pre in ((searches[0], "drift"), (V_FIXED, "drift085")):
        rows = hold(sims, vs)
        out[f"{pre}_vctrl_min_v"] = min(r["v"] for r in rows)
        out[f"{pre}_vctrl_max_v"] = max(r["v"] for r in rows)
        out[f"{pre}_reach_ok"] = int(all(r["ok"] for r in rows))
        out[f"{pre}_short_mhz"] = max(r["short"] for r in rows) / 1e6
        out[f"{pre}_c2h_band"] = rows[0]["band"]
        out[f"{pre}_h2c_band"] = rows[2]["band"]
        wm = worst_margin(sims, vs)
        if wm is None:
            print(f"# {pre}: 2.394 GHz lies outside every band: no worst-placement margin", flush=True)
        else:
            out[f"{pre}_worst_margin_mhz"] = wm / 1e6
        for r in rows:
            if not r["ok"]:
                print(f"# {pre}: band {r['band']} chosen at {r['t_choose']:g} C reaches "
                      f"{r['reach'][0] / 1e9:.4f}-{r['reach'][1] / 1e9:.4f} GHz over {V_LO}-{V_HI} V "
                      f"at {r['t_run']:g} C: {r['f'] / 1e9:.3f} GHz missed by "
                      f"{r['short'] / 1e6:.1f} MHz", flush=True)
    # no drift: chosen and held at the same temperature (what a row at its own corner sees)
    same = []
    for t in (T_COLD, T_HOT):
        b = choose(sims, t, searches[0])[1]
        same += [vctrl_for(sims[(b, t)], f)[0] for f in F_ENDS]
    out["nodrift_vctrl_min_v"], out["nodrift_vctrl_max_v"] = min(same), max(same)
    # the VCO's own shift at fixed band and vctrl
    bc = choose(sims, T_COLD, searches[0])[1]
    out["drift_mhz"] = (f_at(sims[(bc, T_HOT)], searches[0]) - f_at(sims[(bc, T_COLD)], searches[0])) / 1e6
    shifts = [(fh - fc) / 1e6 for (b, t) in sims if t == T_COLD and (b, T_HOT) in sims
              for (_, fc), (_, fh) in zip(sims[(b, T_COLD)], sims[(b, T_HOT)])]
    out["drift_mhz_min"], out["drift_mhz_max"] = min(shifts), max(shifts)
    for k in ("drift_vctrl_min_v", "drift_vctrl_max_v", "drift_reach_ok", "drift_short_mhz",
              "drift_mhz", "drift_mhz_min", "drift_mhz_max", "drift_c2h_band", "drift_h2c_band",
              "nodrift_vctrl_min_v", "nodrift_vctrl_max_v", "drift085_vctrl_min_v",
              "drift085_vctrl_max_v", "drift085_reach_ok", "drift085_short_mhz",
              "drift085_c2h_band", "drift085_h2c_band"):
        show(k, out[k])
    for k in ("drift_worst_margin_mhz", "drift085_worst_margin_mhz"):
        if k in out:
            show(k, out[k])
    # where each figure comes from. Every deck includes this corner's header (its process
    # and supply) and sets its own die temperature; its frequencies at 0.4, vdd/2 and 1.3 V and
    # its supply current at 1.3 V are printed, so two corners' decks can be told apart.
    proc = _header_process(ctx.header)
    print(f"# drift decks at {ctx.corner}: header {ctx.header} (process {proc}, vdd {ctx.vdd:g} V); "
          f"die temperature from each deck's own .temp line", flush=True)
    vs0 = searches[0]
    for (b, t) in sorted(sims):
        tab = sims[(b, t)]
        print(f"# drift_b{b}_{'cold' if t == T_COLD else 'hot'}: process {proc}, vdd {ctx.vdd:g} V, "
              f"die {t:g} C: f = {f_at(tab, V_LO) / 1e9:.5f} / {f_at(tab, vs0) / 1e9:.5f} / "
              f"{f_at(tab, V_HI) / 1e9:.5f} GHz at vctrl {V_LO} / {vs0} / {V_HI} V, "
              f"supply {idd[(b, t)]:.4f} mA at {V_HI} V", flush=True)
    bc, bh = out["drift_c2h_band"], out["drift_h2c_band"]
    show("drift_cold_idd_ma", idd[(bc, T_COLD)])
    show("drift_hot_idd_ma", idd[(bc, T_HOT)])
    show("drift_cold_f1v3_ghz", f_at(sims[(bc, T_COLD)], V_HI) / 1e9, "{:.5f}")
    show("drift_hot_f1v3_ghz", f_at(sims[(bc, T_HOT)], V_HI) / 1e9, "{:.5f}")
    same = int(bc == bh)
    show("drift_same_band", same)
    if same:
        print(f"# band search picks band {bc} at both -40 and 125 C: the frozen band is the band a "
              "search at the running temperature would pick too, so drift_vctrl_min/max equal "
              "nodrift_vctrl_min/max by construction", flush=True)
    with open(ctx.path("drift", f"drift_{ctx.corner}.csv"), "w") as f:
        f.write("band,temp_c,vctrl_v,f_hz\n")
        for (b, t) in sorted(sims):
            for v, fr in sims[(b, t)]:
                f.write(f"{b},{t:g},{v},{fr:.6e}\n")
    out["table"] = sims
    return out
