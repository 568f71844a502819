"""Tests of benches/parts/vco.py: the tuning table's figures (band edges, overlap, Kvco, the lock
window's Kvco, the preset), the swing's choice, the varactor load's checks, and the two measures
that the decks themselves make (frequency from crossings, varactor load from charge), run by
ngspice on a behavioural tank with known answers."""
import re

import pytest

from conftest import stub_runs
from parts import vco
from spice import BenchError, run_deck

V = vco.VCTRL                              # 0.4 .. 1.3 V in 0.1 V


def linear_table(F0=2.5e9, S=40e6, K=None):
    """Band b: f = F0 - b S + K[b] (v - 0.4); code b + 1 is the lower band."""
    K = K or [100e6 + 5e6 * b for b in range(8)]
    return {b: [(v, F0 - b * S + K[b] * (v - 0.4)) for v in V] for b in range(8)}


# ---- figures: band edges, overlap, Kvco ----

def test_figures_band_edges_and_kvco():
    fmin, fmax, ov, kmin, kmax = vco.figures(linear_table())
    assert fmin == pytest.approx(2.5e9 - 7 * 40e6)           # band 7 at 0.4 V
    assert fmax == pytest.approx(2.5e9 + 100e6 * 0.9)        # band 0 at 1.3 V
    assert kmin == pytest.approx(100.0)                       # MHz/V, band 0
    assert kmax == pytest.approx(135.0)                       # band 7


@pytest.mark.parametrize("K,b_least", [
    ([100e6 + 5e6 * b for b in range(8)], 0),       # the pair 0/1 overlaps least
    ([135e6 - 5e6 * b for b in range(8)], 6),       # the pair 6/7 overlaps least
])
def test_figures_overlap_is_the_least_pair(K, b_least):
    # adjacent bands b (upper), b+1 (lower): the step at vctrl v is S + (K[b] - K[b+1]) (v - 0.4),
    # largest at the end where it is largest; the overlap 100 (top of b+1 - bottom of b) / step
    S = 40e6
    expect = []
    for b in range(7):
        step = max(S + (K[b] - K[b + 1]) * (v - 0.4) for v in V)
        expect.append(100 * (K[b + 1] * 0.9 - S) / step)
    _, _, ov, kmin, kmax = vco.figures(linear_table(K=K))
    assert ov == pytest.approx(min(expect))
    assert ov == pytest.approx(expect[b_least])
    assert (kmin, kmax) == (pytest.approx(min(K) / 1e6), pytest.approx(max(K) / 1e6))


def test_figures_known_overlap():
    # equal slopes 100 MHz/V, step 40 MHz: band b+1 reaches 2.5e9 - (b+1) 40e6 + 90e6, band b
    # starts at 2.5e9 - b 40e6: 50 MHz of overlap over a 40 MHz step
    _, _, ov, _, _ = vco.figures(linear_table(K=[100e6] * 8))
    assert ov == pytest.approx(125.0)


def test_figures_gap_is_negative():
    _, _, ov, _, _ = vco.figures(linear_table(S=100e6, K=[100e6] * 8))
    assert ov == pytest.approx(-10.0)


def test_figures_band_not_below_its_neighbour_fails():
    t = linear_table()
    t[3], t[4] = t[4], t[3]
    with pytest.raises(BenchError, match="not below"):
        vco.figures(t)


# ---- Kvco in the lock window ----

def test_kvco_in_takes_only_segments_inside_the_window():
    t = {0: [(0.4, 2.30e9), (0.5, 2.35e9), (0.6, 2.37e9), (0.7, 2.47e9)],   # only 2.35-2.37 inside
         1: [(0.4, 2.40e9), (0.5, 2.45e9), (0.6, 2.46e9)]}                # both inside (2.46 edge)
    assert vco.kvco_in(t) == (pytest.approx(100.0), pytest.approx(500.0))
    t2 = {0: t[1], 1: t[0]}
    assert vco.kvco_in(t2) == (pytest.approx(100.0), pytest.approx(500.0))


def test_kvco_in_with_nothing_inside_fails():
    with pytest.raises(BenchError, match="no tuning segment"):
        vco.kvco_in({0: [(0.4, 2.30e9), (0.5, 2.50e9)]})


# ---- the preset ----

@pytest.mark.parametrize("order", [(2, 3), (3, 2)])
def test_preset_picks_vctrl_nearest_mid_range(order):
    tabs = {2: [(0.6, 2.37e9), (0.7, 2.39e9), (0.8, 2.41e9)],     # 2.394 GHz at 0.72 V
            3: [(0.9, 2.384e9), (1.0, 2.404e9), (1.1, 2.42e9)]}   # 2.394 GHz at 0.95 V
    t = {b: tabs[b] for b in order}
    b, v = vco.preset(t, 2.394e9)
    assert b == 3 and v == pytest.approx(0.95)
    b, v = vco.preset(t, 2.394e9, vmid=0.7)
    assert b == 2 and v == pytest.approx(0.72)


def test_preset_unreachable_fails():
    with pytest.raises(BenchError, match="no band reaches"):
        vco.preset(linear_table(), 3.0e9)


# ---- the table from the band decks' figures ----

def _bandres(table):
    return [{f"f_b{b}_{k}": f for k, (_, f) in enumerate(table[b])} for b in sorted(table)]


def test_table_keeps_vctrl_and_band():
    t = linear_table()
    assert vco._table(_bandres(t)) == t


@pytest.mark.parametrize("f", [1.2e9, 4.0e9])
def test_table_refuses_no_oscillation(f):
    res = _bandres(linear_table())
    res[5]["f_b5_3"] = f
    with pytest.raises(BenchError, match="no oscillation"):
        vco._table(res)


# ---- the swing ----

def _swing_res(values):
    """values: {(band, k): (sw, cm, rp[, mp, mt])}; every other point a swing of 0.40 V with
    0.10 V of headroom on the pair and 0.60 V on the tail."""
    res = []
    for b in range(8):
        r = {}
        for k in vco.SWING_AT:
            sw, cm, rp, mp, mt = (values.get((b, k), (0.40, 0.70, 300.0)) + (0.10, 0.60))[:5]
            r.update({f"sw_b{b}_{k}": sw, f"cm_b{b}_{k}": cm, f"rp_b{b}_{k}": rp,
                      f"mp_b{b}_{k}": mp, f"mt_b{b}_{k}": mt})
        res.append(r)
    return res


@pytest.mark.parametrize("pts", [((1, 0), (6, 9)), ((6, 9), (1, 0))])
def test_swing_takes_the_least_with_its_place(pts):
    least, other = pts
    res = _swing_res({least: (0.17, 0.85, 620.0), other: (0.20, 0.60, 240.0)})
    s = vco.swing(res)
    assert s["vco_swing_min_v"] == 0.17
    assert s["vco_swing_min_band"] == least[0]
    assert s["vco_swing_min_vctrl_v"] == V[least[1]]
    assert s["vco_swing_cm_v"] == 0.85 and s["vco_rp_ohm"] == 620.0


@pytest.mark.parametrize("bad", [(0.01, 0.7, 300.0), (1.2, 0.7, 300.0), (0.3, 0.1, 300.0),
                                 (0.3, 0.7, 10.0), (0.3, 0.7, -300.0), (float("nan"), 0.7, 300.0)])
def test_swing_refuses_no_steady_oscillation(bad):
    with pytest.raises(BenchError, match="no steady oscillation"):
        vco.swing(_swing_res({(4, 9): bad}))


@pytest.mark.parametrize("pts", [((0, 9), (7, 0)), ((7, 0), (0, 9))])
def test_swing_takes_the_largest_with_its_place_and_headroom(pts):
    largest, other = pts
    res = _swing_res({largest: (0.62, 0.66, 300.0, -0.128, 1.025),
                      other: (0.55, 0.70, 300.0, -0.300, 0.200)})
    s = vco.swing(res)
    assert s["vco_swing_max_v"] == 0.62
    assert s["vco_swing_max_band"] == largest[0]
    assert s["vco_swing_max_vctrl_v"] == V[largest[1]]
    # the headroom where the swing is largest, not the least anywhere (the other point's)
    assert s["vco_margin_pair_mv"] == pytest.approx(-128.0)
    assert s["vco_margin_tail_mv"] == pytest.approx(1025.0)
    # the least swing is still the default 0.40 V of the other points
    assert s["vco_swing_min_v"] == 0.40


@pytest.mark.parametrize("mp,mt", [(float("nan"), 0.6), (0.1, float("nan")), (-2.5, 0.6),
                                   (0.1, 2.5)])
def test_swing_refuses_no_headroom_figure(mp, mt):
    with pytest.raises(BenchError, match="no device's headroom"):
        vco.swing(_swing_res({(2, 0): (0.40, 0.70, 300.0, mp, mt)}))


def test_band_deck_reads_swing_rp_and_headroom(ctx):
    """The band deck's own swing, common mode, Rp and headroom lines on a stand-in tank whose
    waveforms have known answers: outp / outn = 0.7 +/- 0.3 sin(th); the pair's differential
    current vd / 150 ohm (Rp = 300 ohm); device 1 (drain outp): vds = v(outp), vdsat =
    0.2 - 0.1 sin(th), so vds - vdsat = 0.5 + 0.4 sin(th), least 0.1 V; device 2 (drain outn):
    vds = v(outn), vdsat = 0.25 + 0.1 sin(th): 0.45 - 0.4 sin(th), least 0.05 V, half a period
    from device 1's; the tail, a PMOS reported negative: vds = ct - 1.8, ct = 0.75 + 0.05
    sin(2 th), vdsat = -0.2: |vds| - |vdsat| = 0.85 - 0.05 sin(2 th), least 0.80 V."""
    name, body, expect, _ = vco.band_deck(3, swing_at=vco.SWING_AT)
    src, control = _keep(body, "Vc vctrl 0 pwl(")
    subs = {f"{vco.M1}[vds]": "v(ds1)", f"{vco.M1}[vdsat]": "v(sat1)",
            f"{vco.M2}[vds]": "v(ds2)", f"{vco.M2}[vdsat]": "v(sat2)",
            f"{vco.MT}[vds]": "v(dst)", f"{vco.MT}[vdsat]": "v(satt)",
            vco.ID1: "v(i1)", vco.ID2: "v(i2)"}
    for ref, node in subs.items():
        assert ref in control, ref
        control = control.replace(ref, node)
    assert "@m." not in control
    deck = f"""{src}
Vgo go 0 pwl(0 0 1p 1)
Bph 0 ph I = v(go) * ({F0:g} + {KV:g} * (v(vctrl) - 0.4))
Cph ph 0 1
Rph ph 0 1e15
Boutp outp 0 V = 0.7 + 0.3 * sin({TWO_PI} * v(ph))
Boutn outn 0 V = 0.7 - 0.3 * sin({TWO_PI} * v(ph))
Bi1 i1 0 V = -(v(outp) - v(outn)) / 300
Bi2 i2 0 V = (v(outp) - v(outn)) / 300
Bds1 ds1 0 V = v(outp)
Bsat1 sat1 0 V = 0.2 - 0.1 * sin({TWO_PI} * v(ph))
Bds2 ds2 0 V = v(outn)
Bsat2 sat2 0 V = 0.25 + 0.1 * sin({TWO_PI} * v(ph))
Bdst dst 0 V = 0.75 + 0.05 * sin(2 * {TWO_PI} * v(ph)) - 1.8
Vsatt satt 0 -0.2
.option method=trap
{control}"""
    figs = run_deck(ctx, "vco_headroom", deck, expect)
    for k in vco.SWING_AT:
        # 50 steps a period at 2.7 GHz: a sampled peak falls short by 1 - cos(pi / 50) at most
        assert figs[f"sw_b3_{k}"] == pytest.approx(0.30, abs=1e-3)
        assert figs[f"cm_b3_{k}"] == pytest.approx(0.70, abs=1e-3)
        assert figs[f"rp_b3_{k}"] == pytest.approx(300.0, rel=1e-3)
        assert figs[f"mp_b3_{k}"] == pytest.approx(0.05, abs=2e-3)
        assert figs[f"mt_b3_{k}"] == pytest.approx(0.80, abs=2e-3)


# ---- the varactor load's checks ----

def test_load_checked_passes_a_decaying_drift():
    assert vco.load_checked("mid", {"mid_cvar_ff": 1457.0, "mid_drift_r": 0.24}) == 1457.0


def test_load_checked_passes_a_fast_decay():
    # ff with the 4.4 mA tail: the drift nearly gone by the baseline's second half
    assert vco.load_checked("mid", {"mid_cvar_ff": 2055.4, "mid_drift_r": 0.0313}) == 2055.4


@pytest.mark.parametrize("c,r", [(-5.0, 0.24), (0.0, 0.24), (float("nan"), 0.24),
                                 (1457.0, 0.6), (1457.0, 0.0), (1457.0, -0.2), (1457.0, 4.99),
                                 (1457.0, float("nan"))])
def test_load_checked_refuses(c, r):
    with pytest.raises(BenchError):
        vco.load_checked("v1v3", {"v1v3_cvar_ff": c, "v1v3_drift_r": r})


# ---- the measures inside the decks, on a behavioural tank (ngspice) ----

F0, KV = 2.30e9, 300e6          # the stand-in VCO: f = F0 + KV (vctrl - 0.4)
TWO_PI = 6.283185307179586


def _keep(body, start):
    """The deck's vctrl source line and its .control block; the circuit is the test's."""
    src = next(l for l in body.splitlines() if l.startswith(start))
    return src, body[body.index(".control"):]


def test_band_deck_reads_frequency_from_crossings(ctx):
    name, body, expect, _ = vco.band_deck(3)
    src, control = _keep(body, "Vc vctrl 0 pwl(")
    deck = f"""{src}
* the stand-in VCO: its phase, in cycles, integrates f(vctrl) from time 0 (go: 0 at the
* operating point, so that the phase starts from 0)
Vgo go 0 pwl(0 0 1p 1)
Bph 0 ph I = v(go) * ({F0:g} + {KV:g} * (v(vctrl) - 0.4))
Cph ph 0 1
Rph ph 0 1e15
Boutp outp 0 V = 0.9 + 0.3 * sin({TWO_PI} * v(ph))
Boutn outn 0 V = 0.9 - 0.3 * sin({TWO_PI} * v(ph))
.option method=trap
{control}"""
    figs = run_deck(ctx, "vco_freq", deck, expect)
    for k, v in enumerate(V):
        # one level's step is 30 MHz (1.2 %); 15 against 16 periods would be 6.7 %
        assert figs[f"f_b3_{k}"] == pytest.approx(F0 + KV * (v - 0.4), rel=1e-4), f"level {v} V"


def test_mid_deck_reads_the_varactor_load_through_a_drift(ctx):
    C, I0, TAU = 1.5e-12, 300e-6, 35e-9
    name, body, expect, _ = vco.mid_deck(1.8, 0.4, "v0v4")
    src, control = _keep(body, "Vc vctrl 0 pwl(")
    # vd rises through 0 at 0.1 ns + k 0.4 ns, so that every window of the measure starts at the
    # same phase: the windows are then exactly 50 and 100 ns long, and the drift's extrapolation
    # is exact for one exponential
    deck = f"""{src}
* the load: a linear capacitance, and a start-up drift that decays as one exponential
Cv vctrl 0 {C:g}
Bdrift vctrl 0 I = {I0:g} * exp(-time / {TAU:g})
Voutp outp 0 sin(0.9 0.3 2.5e9 0.1n)
Voutn outn 0 sin(0.9 -0.3 2.5e9 0.1n)
.option method=trap
{control}"""
    figs = run_deck(ctx, "vco_cvar", deck, expect)
    # the drift alone would add about 1630 fF (its charge over the 100 ns is 33 fC against the
    # step's 30 fC); taking only its first half away would leave about 300 fF of it
    assert figs["v0v4_cvar_ff"] == pytest.approx(C * 1e15, rel=2e-3)
    import math
    assert figs["v0v4_drift_r"] == pytest.approx(math.exp(-50e-9 / TAU), rel=2e-3)


# ---- measure: which deck's figure goes where ----

def test_measure_routes_each_decks_figures(ctx, monkeypatch):
    table = linear_table(F0=2.46e9, S=30e6, K=[120e6] * 8)

    def answer(job):
        name = job[0]
        if name == "vco_mid":
            return {"mid_cm": 0.71, "mid_amp": 0.31, "mid_power_mw": 2.2,
                    "mid_cvar_ff": 1700.0, "mid_drift_r": 0.2}
        if name == "vco_cvar_0v4":
            return {"v0v4_cvar_ff": 2250.0, "v0v4_drift_r": 0.2}
        if name == "vco_cvar_1v3":
            return {"v1v3_cvar_ff": 1345.0, "v1v3_drift_r": 0.2}
        b = int(re.fullmatch(r"vco_b(\d)", name).group(1))
        r = {f"f_b{b}_{k}": f for k, (_, f) in enumerate(table[b])}
        for k in vco.SWING_AT:
            r.update({f"sw_b{b}_{k}": 0.3 + 0.01 * b + 0.001 * k, f"cm_b{b}_{k}": 0.7,
                      f"rp_b{b}_{k}": 250.0, f"mp_b{b}_{k}": 0.01 * b + 0.001 * k,
                      f"mt_b{b}_{k}": 0.5 + 0.01 * b + 0.001 * k})
        return r
    stub_runs(monkeypatch, vco, answer)
    out = vco.measure(ctx, {})
    assert out["vco_cvar_0v4_ff"] == 2250.0
    assert out["vco_cvar_1v3_ff"] == 1345.0
    assert out["vco_cvar_ff"] == out["vco_cvar_mid_ff"] == 1700.0
    assert (out["vco_cm_v"], out["vco_amp_v"], out["vco_power_mw"]) == (0.71, 0.31, 2.2)
    assert out["vco_fmin_ghz"] == pytest.approx(2.46 - 7 * 0.03)
    assert out["vco_fmax_ghz"] == pytest.approx(2.46 + 0.108)
    assert out["kvco_min_mhz_v"] == pytest.approx(120.0)
    # 2.394 GHz: band b reaches it at v = 0.4 + (2.394e9 - 2.46e9 + b 30e6) / 120e6
    vb = {b: 0.4 + (2.394e9 - 2.46e9 + b * 30e6) / 120e6 for b in range(8)}
    best = min((b for b in vb if 0.4 <= vb[b] <= 1.3), key=lambda b: abs(vb[b] - 0.85))
    assert out["preset_band"] == best and out["preset_vctrl_v"] == pytest.approx(vb[best])
    assert (out["vco_swing_min_band"], out["vco_swing_min_vctrl_v"]) == (0, 0.4)
    assert (out["vco_swing_max_band"], out["vco_swing_max_vctrl_v"]) == (7, 1.3)
    assert out["vco_swing_max_v"] == pytest.approx(0.379)
    assert out["vco_margin_pair_mv"] == pytest.approx(79.0)
    assert out["vco_margin_tail_mv"] == pytest.approx(579.0)
    assert out["table"] == table
