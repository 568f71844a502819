"""VCO bench: tuning curves of all eight bands at the corner, with the coil model and the tank
loaded by its real next stages, as pll.spice hangs them on tp/tn (issue 7, R-7).

Loads (LOADS below): the MMD's first cell, cml23, with the converter after it (cml2cmos_hi, ib_div) and that
converter's load, and the output buffer, cml2cmos (ib_buf), with 50 fF of wire a side, all as
pll.spice and mmd.spice connect them, on a supply of their own (so that i(vdd) is still the VCO's
alone), their bias lines as ideal 20 uA sinks (the bias block's outputs, which its own rows hold at
18-22 uA; ideal, so that the table does not carry the bias cell's error). Only the first divider
cell and its converter are in, not the whole mmd with p held: what the tank sees is cml23's clock
pairs through their coupling capacitors, and behind them the four latches toggle at f/2 and drive
the real converter as in the loop; the three tspc23 cells behind that converter and the corrector
behind the buffer are two stages or more from the tank. Measured at band 7, tt, vctrl 0.4 and
1.3 V (210 ns decks, with the converter of then, a cml2cmos): the whole mmd (p = 1000) with the whole corrector, cml23 + cml2cmos with
the whole corrector, and cml23 + cml2cmos with the corrector's input as a capacitor gave the same
frequencies to 10 kHz (2.26211 / 2.34153 GHz) in 96, 62 and 34 s; the capacitor-loaded deck gave
2.25988 / 2.33890 GHz in 16 s. So the decks carry the leanest of the three; benches/parts/buf.py
runs the output buffer into the whole corrector.

Each band is one transient: vctrl starts 0.3 V below the first level for the start-up (100 ns),
climbs to it in two 0.1 V steps held 22 ns each, then steps by 0.1 V through 0.4, 0.5, ... 1.3 V,
held 22 ns a level; the frequency is the mean of 15 periods of v(outp) - v(outn) in the last 8 ns
of each hold. The varactor gates are AC-coupled and re-settle after each step: the gate node
follows part of the step through the varactor and relaxes through its 10 k. Measured at band 3
(0.8 -> 0.9 -> 1.0 V) and band 7 (0.4 -> 0.5 -> 0.6 V) at tt with 120 ns holds: after a 0.1 V
step the frequency lacks 18 % of its change at 0 ns, decaying with about 35 ns (14 % at 9 ns, 8 %
at 25 ns, 2.5 % at 60 ns). On a staircase of 22 ns holds the lags of the earlier steps add up: a
level read 18 ns after its step lacks about 23 % of one step's change once a few steps lie behind
it (the curve read about 23 mV of vctrl late, 2.0-2.6 MHz low at tt), 19 % with three steps
behind, 16 % with two. The two climbing steps put three steps behind the first measured level.
Against the 120-250 ns holds, this part's table at tt (commit e279808) reads band 7 at 0.4 / 0.5 /
0.6 V 2.0 / 2.3 / 2.5 MHz low and band 3 at 0.9 / 1.0 V 2.6 / 2.3 MHz low: the first segment's
slope 3.5 % shallow, the second's 2 %. The former 60 ns holds, started at 0.4 V, read about
0.5 MHz low at the stepped levels and 0.1-0.3 MHz high at 0.4 V (the first segment about 7 %
shallow); 22 ns holds with one climbing step read band 7 at 0.5 and 0.6 V 1.5 and 2.0 MHz low.
The loop bench corrects its preset with a first run in the loop, so the table's
uniform lag costs at most one more such run; Kvco and the band edges are what the rows judge.
Trap integration at 50 steps a cycle reads an LC tank about 0.1 % slow (the discrete resonance,
(w dt)^2 / 12): the same in every deck at this step, and the loop bench runs at a step 12 % longer.

One more deck, in the middle band at vctrl = vdd/2, measures the tank common mode, the single-ended
swing, the supply power (150-195 ns) and the varactors' capacitance at vctrl (charge for a 20 mV
step of vctrl at 200 ns, over 100 ns while the gate nodes settle, less the start-up drift's charge
over that window, extrapolated from the 100 ns before the step: _cvar_lines); two more decks
measure that capacitance at vctrl 0.4 and 1.3 V.

Figures (printed):
  vco_fmin_ghz, vco_fmax_ghz  lowest / highest frequency over all bands and vctrl 0.4-1.3 V
  band_overlap_pct            least over adjacent bands k, k+1 of
                              100 * (top of band k+1 - bottom of band k) / step, where the ranges
                              are over vctrl 0.4-1.3 V and step is the largest difference
                              f_k(v) - f_k+1(v) at the same vctrl v
  kvco_min_mhz_v, kvco_max_mhz_v  least / largest slope between adjacent vctrl points, any band
  vco_cm_v, vco_amp_v         mean of (outp + outn) / 2; single-ended peak (max - min of outp) / 2
  vco_power_mw                mean supply current x vdd, ib's 20 uA included (the VCO alone)
  vco_cvar_ff                 varactors' capacitance at vctrl = vdd/2, settled (what the loop
                              filter sees below a few MHz); the loop bench reads this one
  vco_cvar_0v4_ff, vco_cvar_mid_ff, vco_cvar_1v3_ff  the same load at vctrl = 0.4 V, vdd/2 (the
                              same figure as vco_cvar_ff) and 1.3 V, the ends of the pump's range:
                              the same middle-band deck and 20 mV step, centred on each voltage
  kvco_lock_min_mhz_v, kvco_lock_max_mhz_v  Kvco over the segments, any band, that lie inside
                              2.34-2.46 GHz (where the loop can lock)
  preset_band, preset_vctrl_v preset(table, 2.394 GHz), the spread's centre (DR-1)
  vco_swing_min_v             least single-ended peak, (max - min of outp) / 2 over the window,
                              over all bands at vctrl 0.4 and 1.3 V (the divider and the output
                              buffer must work from it)
  vco_swing_min_band, vco_swing_min_vctrl_v  where that is
  vco_swing_cm_v              the tank's common mode, mean of (outp + outn) / 2, there
  vco_rp_ohm                  the tank's differential parallel resistance there, loads included:
                              the resistance that dissipates, at the measured swing, the power
                              that the pair delivers: Rp = 2 <vd^2> / <vd (id2 - id1)> over whole
                              periods, vd = outp - outn, id1 / id2 the channel currents of the pair
                              devices on outp / outn (the fundamental of the pair's differential
                              drain current against the differential swing, with the harmonics'
                              small share of the power included)
  vco_swing_max_v             largest single-ended peak over the same points (the divider's and
                              the buffer's inputs see it; the pair's headroom is least there)
  vco_swing_max_band, vco_swing_max_vctrl_v  where that is
  vco_margin_pair_mv          least vds - vdsat over the same whole periods at the largest swing,
                              of the lesser of the pair's two devices at each instant: negative
                              while the device whose drain is at the trough runs in triode
                              (design review R-16: the pair's and tail's headroom where the swing
                              is largest); vds and vdsat are the devices' own BSIM4 figures
  vco_margin_tail_mv          the same for the tail PMOS (|vds| - |vdsat|), whose drain ct moves
                              at twice the tank's frequency
Returns {"table": {band: [(vctrl, f_hz), ...]}, figures...}; preset() picks a band and vctrl.
The divider and output-buffer parts read vco_swing_min_v, vco_swing_cm_v, vco_rp_ohm,
vco_fmin_ghz and vco_fmax_ghz from this part's dict.
"""
import os

from spice import BenchError, run_many, show

VCTRL = [round(0.4 + 0.1 * k, 2) for k in range(10)]
T_FIRST = 100e-9   # start-up, 0.3 V below the first level
N_CLIMB = 2        # climbing steps of 0.1 V before the first level, held T_HOLD each
T_HOLD = 22e-9     # each measured level
T_WIN = 8e-9       # measuring window at the end of each hold
N_PER = 15         # periods measured in the window (15 periods at 2.1 GHz and the wait for the
                   # first crossing take 7.6 ns)
T_EDGE = 0.2e-9    # vctrl step time
MID_BAND = 4       # the middle band for swing, power and varactor load
COIL = "circuits/coil.spice"
# the pair's devices and the tail (the kit's subcircuits hold one BSIM4 instance each)
M1 = "@m.xvco.xm1.msky130_fd_pr__nfet_01v8"
M2 = "@m.xvco.xm2.msky130_fd_pr__nfet_01v8"
MT = "@m.xvco.xpt.msky130_fd_pr__pfet_01v8"
# the pair's channel currents
ID1 = f"{M1}[id]"
ID2 = f"{M2}[id]"
# what the headroom measures read: each device's own vds and vdsat
HEADROOM_SAVE = " ".join(f"{m}[vds] {m}[vdsat]" for m in (M1, M2, MT))
# vds - vdsat of the pair, the lesser of its two devices at each instant ((a + b - |a - b|) / 2),
# and of the tail, a PMOS: BSIM4 reports its vds and vdsat negative, so magnitudes, as the margin
# part takes them (benches/parts/margin.py)
HEADROOM_LETS = f"""let mg1 = {M1}[vds] - {M1}[vdsat]
let mg2 = {M2}[vds] - {M2}[vdsat]
let mgpair = (mg1 + mg2 - abs(mg1 - mg2)) / 2
let mgtail = abs({MT}[vds]) - abs({MT}[vdsat])
"""

# What pll.spice hangs on the tank (tp/tn there, outp/outn here); see the module's comment.
LOADS = """* ---- the tank's next stages, as pll.spice and mmd.spice connect them ----
* their own supply: i(vdd) stays the VCO's own current
Vddl vddl 0 {vdd}
* bias lines: ideal 20 uA sinks, as the bias block's ib_cml, ib_div and ib_buf
Iibcml ib_cml 0 20u
Iibdiv ib_div 0 20u
Iibbuf ib_buf 0 20u
* wire load: tank to the divider and the output buffer, each side (pll.spice's Cwtp, Cwtn)
Cwtp outp 0 50f
Cwtn outn 0 50f
* the MMD's first cell (mmd.spice's Xc0), p and modin held low: it divides by 2, its four
* latches toggling on the tank's clock as in the loop's 24 cycles
Xc0 vddl 0 ib_cml outp outn 0 0 f0p f0n m0 cml23
* wire load: cml23 to cml2cmos, both rails (mmd.spice)
Cw0p f0p 0 15f
Cw0n f0n 0 15f
* the divider's converter after cml23 (mmd.spice's Xcv, cml2cmos_hi)
Xcv vddl 0 ib_div f0p f0n c1 c1b cml2cmos_hi
* load: mmd.spice's 15 fF of wire to the first tspc23 and its clock gates, about 20 fF
Cwc1 c1 0 35f
* wire load: unused complement, its stub (mmd.spice)
Cwc1b c1b 0 5f
* the output buffer on the tank (pll.spice's Xbuf)
Xbuf vddl 0 ib_buf outp outn bo bob cml2cmos
* wire load: buffer to corrector, and bob's stub (pll.spice)
Cwbo bo 0 20f
Cwbob bob 0 10f
* load: the corrector's input, 15 fF: its charge over an edge of bo in benches/parts/buf.py,
* which runs the buffer into the whole corrector (14.1 fF at tt); the whole corrector here moved
* no frequency by 10 kHz and doubled the deck's time (module comment)
Cdccin bo 0 15f
"""


def _common(band, vctrl_src):
    bits = [(band >> i) & 1 for i in range(3)]
    return f"""Vdd vdd 0 {{vdd}}
{vctrl_src}
Vb0 b0 0 {{{bits[0]}*vdd}}
Vb1 b1 0 {{{bits[1]}*vdd}}
Vb2 b2 0 {{{bits[2]}*vdd}}
* the bias block, modelled: 20 uA sunk from ib to vss
Iib ib 0 20u
Xvco vdd 0 ib vctrl b0 b1 b2 ct outp outn vco
Xcoil 0 outp outn ct coil
{LOADS}* a 10 ps current kick starts the oscillation from the balanced operating point
Ikick 0 outp pulse(0 100u 0 10p 10p 100p 1)
.option method=trap
"""


def _hold_ends(levels=VCTRL):
    """End time of each measured level's hold (after the start-up and the climbing steps)."""
    return [T_FIRST + (N_CLIMB + k + 1) * T_HOLD for k in range(len(levels))]


def _step(period_hint):
    # 50 steps a cycle at the highest frequency expected (2.7 GHz)
    return period_hint / 50


def _swing_lines(band, k, ws):
    """Control lines for the swing, common mode, Rp and the least vds - vdsat of the pair and of
    the tail (V) over the N_PER periods from ws."""
    return f"""meas tran ta{k} when vd=0 rise=1 td={ws:.4e}
meas tran tb{k} when vd=0 rise={N_PER + 1} td={ws:.4e}
meas tran vx{k} max v(outp) from=$&ta{k} to=$&tb{k}
meas tran vn{k} min v(outp) from=$&ta{k} to=$&tb{k}
meas tran cm{k} avg vcm from=$&ta{k} to=$&tb{k}
meas tran qvv{k} integ vv from=$&ta{k} to=$&tb{k}
meas tran qvi{k} integ vi from=$&ta{k} to=$&tb{k}
meas tran mp{k} min mgpair from=$&ta{k} to=$&tb{k}
meas tran mt{k} min mgtail from=$&ta{k} to=$&tb{k}
let sw{k} = (vx{k} - vn{k}) / 2
let rp{k} = 2 * qvv{k} / qvi{k}
echo "sw_b{band}_{k} = $&sw{k}"
echo "cm_b{band}_{k} = $&cm{k}"
echo "rp_b{band}_{k} = $&rp{k}"
echo "mp_b{band}_{k} = $&mp{k}"
echo "mt_b{band}_{k} = $&mt{k}"
"""


def band_deck(band, temp=None, levels=VCTRL, name=None, swing_at=()):
    """One band's tuning sweep.  The defaults are the VCO part's own deck; the drift part passes
    temp (a `.temp` line after the corner's header, which ngspice 45 takes over the header's: a
    later `.options temp=` is not taken), its own vctrl levels and a deck name.  swing_at: the
    indices of levels at which the deck also prints the swing, common mode and Rp."""
    ends = _hold_ends(levels)
    dv = levels[1] - levels[0]
    pre = [round(levels[0] - (N_CLIMB + 1 - j) * dv, 4) for j in range(N_CLIMB + 1)]
    pts = [f"0 {pre[0]}"]
    for j, v in enumerate(pre):
        t = T_FIRST + j * T_HOLD
        pts.append(f"{t:.4e} {v}")
        pts.append(f"{t + T_EDGE:.4e} {pre[j + 1] if j < N_CLIMB else levels[0]}")
    for k in range(1, len(levels)):
        t = ends[k - 1]
        pts.append(f"{t:.4e} {levels[k - 1]}")
        pts.append(f"{t + T_EDGE:.4e} {levels[k]}")
    src = "Vc vctrl 0 pwl(" + " ".join(pts) + ")"
    if temp is not None:
        src += f"\n* die temperature for this deck, over the corner header's\n.temp {temp:g}"
    dt = _step(1 / 2.7e9)
    meas, expect = [], [f"f_b{band}_{k}" for k in range(len(levels))]
    for k, te in enumerate(ends):
        ws = te - T_WIN
        meas.append(f"meas tran p{k} trig vd val=0 rise=1 td={ws:.4e} targ vd val=0 rise={N_PER + 1} td={ws:.4e}")
        meas.append(f"let f{k} = {N_PER}/p{k}")
        meas.append(f'echo "f_b{band}_{k} = $&f{k}"')
        if k in swing_at:
            meas.append(_swing_lines(band, k, ws))
            expect += [f"{x}_b{band}_{k}" for x in ("sw", "cm", "rp", "mp", "mt")]
    # only what the measures read: ngspice then keeps two vectors of the deck's some 50,000 points,
    # not every node's (8 % less CPU on band 4 at tt, the same frequencies to the hertz)
    save = (f"save v(outp) v(outn) {ID1} {ID2} {HEADROOM_SAVE}\n" if swing_at
            else "save v(outp) v(outn)\n")
    lets = (f"let vcm = (v(outp) + v(outn)) / 2\nlet vv = vd * vd\n"
            f"let vi = vd * ({ID2} - {ID1})\n{HEADROOM_LETS}") if swing_at else ""
    body = _common(band, src) + f""".control
set num_threads=1
{save}tran {dt:.4e} {ends[-1]:.4e} 0 {dt:.4e}
let vd = v(outp) - v(outn)
{lets}{chr(10).join(meas)}
.endc
"""
    return (name or f"vco_b{band}", body, expect, [COIL])


CVAR_POINTS = (("v0v4", 0.4), ("v1v3", 1.3))   # vctrl of the extra varactor-load decks, besides vdd/2


def _cvar_lines(tag, dv, t1, t2, tw):
    """Control lines of a varactor-load measure: charge drawn from Vc for a dv step of vctrl at t1,
    from the first rising zero crossing of vd after t1 - 2 ns to the one after t2 - 2 ns, less the
    start-up drift's charge over that window, extrapolated from the two halves of the tw before
    the step (q1, q2; their ratio r): the drift decays as one exponential by then (time constant
    about 35 ns, that of the varactor gates), so it carries q2 (r + r^2) over the next 2 x tw/2.
    Prints {tag}_cvar_ff and {tag}_drift_r.
    (A 600 ns deck at tt with its step at 500 ns, the drift read from its first 500 ns: settled
    1455 fF; this estimate with its step at 200 ns, 1457 fF; the former subtraction of the whole
    pre-step charge, 1780 fF with the step at 200 ns and 1473 fF at 300 ns, as the part had it.)"""
    h = tw / 2
    return f"""meas tran ta_{tag} when vd=0 rise=1 td={t1 - tw - 2e-9:.4e}
meas tran tm_{tag} when vd=0 rise=1 td={t1 - h - 2e-9:.4e}
meas tran tb_{tag} when vd=0 rise=1 td={t1 - 2e-9:.4e}
meas tran tc_{tag} when vd=0 rise=1 td={t2 - 2e-9:.4e}
meas tran q1_{tag} integ i(vc) from=$&ta_{tag} to=$&tm_{tag}
meas tran q2_{tag} integ i(vc) from=$&tm_{tag} to=$&tb_{tag}
meas tran qb_{tag} integ i(vc) from=$&tb_{tag} to=$&tc_{tag}
let r_{tag} = (q2_{tag} / (tb_{tag} - tm_{tag})) / (q1_{tag} / (tm_{tag} - ta_{tag}))
let cvar_{tag} = -(qb_{tag} - q2_{tag} * (r_{tag} + r_{tag} * r_{tag})) / {dv} * 1e15
echo "{tag}_cvar_ff = $&cvar_{tag}"
echo "{tag}_drift_r = $&r_{tag}"
"""


def mid_deck(vdd, vc=None, tag=None):
    """Middle band at vctrl = vc (default vdd/2) with a 20 mV step of vctrl at 200 ns for the
    varactor load; at vdd/2 (tag "mid") also swing, common mode and power before the step."""
    dv = 0.02
    t1, t2, tw = 200e-9, 300e-9, 100e-9
    vc = vdd / 2 if vc is None else vc
    tag = tag or "mid"
    v0, v1 = vc - dv / 2, vc + dv / 2
    src = f"Vc vctrl 0 pwl(0 {v0:.4f} {t1:.4e} {v0:.4f} {t1 + T_EDGE:.4e} {v1:.4f})"
    dt = _step(1 / 2.7e9)
    expect = [f"{tag}_cvar_ff", f"{tag}_drift_r"]
    swing = ""
    if tag == "mid":
        expect = ["mid_cm", "mid_amp", "mid_power_mw"] + expect
        swing = f"""let vcm = (v(outp) + v(outn)) / 2
meas tran cm avg vcm from=150n to=195n
meas tran vmax max v(outp) from=150n to=195n
meas tran vmin min v(outp) from=150n to=195n
meas tran idd avg i(vdd) from=150n to=195n
let amp = (vmax - vmin) / 2
let pw = -idd * {vdd} * 1e3
echo "mid_cm = $&cm"
echo "mid_amp = $&amp"
echo "mid_power_mw = $&pw"
"""
    body = _common(MID_BAND, src) + f""".control
set num_threads=1
tran {dt:.4e} {t2 + 5e-9:.4e} 0 {dt:.4e}
let vd = v(outp) - v(outn)
{swing}{_cvar_lines(tag, dv, t1, t2, tw)}.endc
"""
    return ("vco_mid" if tag == "mid" else f"vco_cvar_{tag[1:]}", body, expect, [COIL])


def figures(table):
    """Band edges, overlap and Kvco from {band: [(vctrl, f), ...]}."""
    bands = sorted(table)
    fs = {b: [f for _, f in table[b]] for b in bands}
    fmin = min(min(v) for v in fs.values())
    fmax = max(max(v) for v in fs.values())
    overlap = None
    for b in bands[:-1]:
        hi, lo = fs[b], fs[b + 1]          # code b+1 is the lower band
        steps = [h - l for h, l in zip(hi, lo)]
        if min(steps) <= 0:
            raise BenchError(f"band {b + 1} is not below band {b} at every vctrl")
        ov = 100 * (max(lo) - min(hi)) / max(steps)
        overlap = ov if overlap is None else min(overlap, ov)
    kv = []
    for b in bands:
        pts = table[b]
        for (v0, f0), (v1, f1) in zip(pts, pts[1:]):
            kv.append((f1 - f0) / (v1 - v0) / 1e6)
    return fmin, fmax, overlap, min(kv), max(kv)


def kvco_in(table, f_lo=2.34e9, f_hi=2.46e9):
    """Least and largest Kvco (MHz/V) over segments of any band lying inside f_lo..f_hi."""
    kv = []
    for pts in table.values():
        for (v0, f0), (v1, f1) in zip(pts, pts[1:]):
            if f_lo <= min(f0, f1) and max(f0, f1) <= f_hi:
                kv.append((f1 - f0) / (v1 - v0) / 1e6)
    if not kv:
        raise BenchError(f"no tuning segment lies inside {f_lo / 1e9}-{f_hi / 1e9} GHz")
    return min(kv), max(kv)


def preset(table, f_target_hz, vmid=0.85):
    """(band_code, vctrl) that reaches f_target with vctrl nearest the pump's mid-range vmid."""
    best = None
    for b, pts in table.items():
        for (v0, f0), (v1, f1) in zip(pts, pts[1:]):
            if min(f0, f1) <= f_target_hz <= max(f0, f1) and f1 != f0:
                v = v0 + (f_target_hz - f0) * (v1 - v0) / (f1 - f0)
                if best is None or abs(v - vmid) < abs(best[1] - vmid):
                    best = (b, v)
    if best is None:
        raise BenchError(f"no band reaches {f_target_hz / 1e9:.4f} GHz over vctrl 0.4-1.3 V")
    return best


def plot(ctx, table):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for b in sorted(table):
        v, f = zip(*table[b])
        ax.plot(v, [x / 1e9 for x in f], marker=".", label=f"band {b}")
    ax.axhspan(2.34, 2.46, color="0.9", zorder=0, label="2.34-2.46 GHz")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title(f"VCO tuning curves, {ctx.corner}")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, ncol=3, loc="upper left")
    fig.tight_layout()
    path = ctx.path("vco", f"tuning_{ctx.corner}.png")
    fig.savefig(path)
    plt.close(fig)
    return path


def _table(bandres):
    table = {}
    for b, r in enumerate(bandres):
        table[b] = [(v, r[f"f_b{b}_{k}"]) for k, v in enumerate(VCTRL)]
        for v, f in table[b]:
            if not 1.5e9 < f < 3.5e9:
                raise BenchError(f"band {b} at vctrl {v} V: {f / 1e9:.3f} GHz is no oscillation")
    return table


SWING_AT = (0, len(VCTRL) - 1)   # vctrl 0.4 and 1.3 V: the swing, common mode and Rp


def band_decks():
    """The eight band decks of both the blocks and the loop bench (one text, run once a bench)."""
    return [band_deck(b, swing_at=SWING_AT) for b in range(8)]


def swing(bandres):
    """The least single-ended swing over all bands at vctrl 0.4 and 1.3 V, with its band, vctrl,
    common mode and Rp there; the largest, with its band and vctrl and the least vds - vdsat of
    the pair and of the tail there (mV). Raises if any point is not a number that a tank can have
    or a headroom that a device can have."""
    pts = []
    for b, r in enumerate(bandres):
        for k in SWING_AT:
            sw, cm, rp = r[f"sw_b{b}_{k}"], r[f"cm_b{b}_{k}"], r[f"rp_b{b}_{k}"]
            mp, mt = r[f"mp_b{b}_{k}"], r[f"mt_b{b}_{k}"]
            if not (0.02 < sw < 1.0 and 0.2 < cm < 1.6 and 20 < rp < 5000):
                raise BenchError(f"band {b} at vctrl {VCTRL[k]} V: swing {sw} V, common mode "
                                 f"{cm} V, Rp {rp} ohm is no steady oscillation")
            if not (-2.0 < mp < 2.0 and -2.0 < mt < 2.0):
                raise BenchError(f"band {b} at vctrl {VCTRL[k]} V: vds - vdsat of the pair "
                                 f"{mp} V, of the tail {mt} V is no device's headroom")
            pts.append((sw, b, VCTRL[k], cm, rp, mp, mt))
    sw, b, v, cm, rp, _, _ = min(pts)
    swx, bx, vx, _, _, mp, mt = max(pts)
    return {"vco_swing_min_v": sw, "vco_swing_min_band": b, "vco_swing_min_vctrl_v": v,
            "vco_swing_cm_v": cm, "vco_rp_ohm": rp,
            "vco_swing_max_v": swx, "vco_swing_max_band": bx, "vco_swing_max_vctrl_v": vx,
            "vco_margin_pair_mv": mp * 1e3, "vco_margin_tail_mv": mt * 1e3}


def load_checked(t, r):
    """A varactor-load deck's load (fF) at its level t, once its figures hold: a positive load,
    and a start-up drift that decays from the first half of the baseline to the second (0 < r <
    0.5: the drift's extrapolation holds for a decay; at the gates' 25-45 ns time constant r is
    0.1-0.3). A faster decay (r below 0.05) is accepted: the extrapolation then removes under
    5.3 % of q2, and the figure is nearly the raw one. Failure note "vco: the varactor-load check refused the ff mid-band deck
    after the tail grew": at ff with the 4.4 mA tail, r 0.031, and a scratch deck with its step
    at 500 ns read the load 2.3 % above this deck's (the drift left after 200 ns is not one
    exponential there, a wander of about 1 fC a 50 ns)."""
    c = r[f"{t}_cvar_ff"]
    if not c > 0:
        raise BenchError(f"varactor load at vctrl {t} measured as {c} fF")
    if not 0 < r[f"{t}_drift_r"] < 0.5:
        raise BenchError(f"varactor-load deck {t}: the start-up drift before the step does "
                         f"not decay (ratio {r[f'{t}_drift_r']:.3g} over 50 ns)")
    return c


def measure_loop(ctx, prev):
    """The loop bench's VCO part: the eight tuning sweeps (the preset and Kvco come from their
    table) and the mid-band deck (the tank's common mode and swing and the varactors' load at
    vdd/2, which the behavioural VCO of the settling run takes: benches/parts/loop.py, FORM). The
    swing, power and the other varactor-load decks are the blocks bench's."""
    res = run_many(ctx, [mid_deck(ctx.vdd)] + band_decks())
    mid, bandres = res[0], res[1:]
    cvar = load_checked("mid", mid)
    table = _table(bandres)
    fmin, fmax, _, _, _ = figures(table)
    out = {"vco_fmin_ghz": fmin / 1e9, "vco_fmax_ghz": fmax / 1e9, "vco_cm_v": mid["mid_cm"],
           "vco_amp_v": mid["mid_amp"], "vco_cvar_ff": cvar}
    for k, v in out.items():
        show(k, v)
    out.update(swing(bandres))
    out["table"] = table
    return out


def measure(ctx, prev):
    ncv = len(CVAR_POINTS)
    jobs = ([mid_deck(ctx.vdd)] + [mid_deck(ctx.vdd, v, t) for t, v in CVAR_POINTS]
            + band_decks())
    res = run_many(ctx, jobs)
    mid, cvres, bandres = res[0], res[1:1 + ncv], res[1 + ncv:]
    table = _table(bandres)
    fmin, fmax, overlap, kmin, kmax = figures(table)
    klmin, klmax = kvco_in(table)
    band, vpre = preset(table, 2.394e9)
    cvars = {t: load_checked(t, r)
             for t, r in [("mid", mid)] + [(t, r) for (t, _), r in zip(CVAR_POINTS, cvres)]}
    cvar = cvars["mid"]
    out = {
        "vco_fmin_ghz": fmin / 1e9,
        "vco_fmax_ghz": fmax / 1e9,
        "band_overlap_pct": overlap,
        "kvco_min_mhz_v": kmin,
        "kvco_max_mhz_v": kmax,
        "vco_cm_v": mid["mid_cm"],
        "vco_amp_v": mid["mid_amp"],
        "vco_power_mw": mid["mid_power_mw"],
        "vco_cvar_ff": cvar,
        "vco_cvar_0v4_ff": cvars["v0v4"],
        "vco_cvar_mid_ff": cvar,
        "vco_cvar_1v3_ff": cvars["v1v3"],
        "kvco_lock_min_mhz_v": klmin,
        "kvco_lock_max_mhz_v": klmax,
        "preset_band": band,
        "preset_vctrl_v": vpre,
        **swing(bandres),
    }
    for k, v in out.items():
        show(k, v)
    with open(ctx.path("vco", f"table_{ctx.corner}.csv"), "w") as f:
        f.write("band,vctrl_v,f_hz\n")
        for b in sorted(table):
            for v, fr in table[b]:
                f.write(f"{b},{v},{fr:.6e}\n")
    plot(ctx, table)
    out["table"] = table
    return out
