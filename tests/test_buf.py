"""Tests of benches/parts/buf.py: duty and delay from the input's and the output's crossings."""
import pytest

from conftest import stub_runs
from parts import buf
from spice import BenchError, run_deck

N = buf.N_MEAS


def crossings(f, d_rise, d_fall, t0=20e-9 - 21 / 2.4e9):
    """The deck's figures for a sine input of frequency f (rising zero crossings at t0 + j T,
    falling half a period later) and an output that rises d_rise after each input rise and falls
    d_fall after each input fall."""
    T = 1 / f
    r = {}
    for j in range(1, N + 1):
        xr = t0 + (j - 1) * T
        xf = xr + T / 2
        r.update({f"xr{j}": xr, f"xf{j}": xf, f"yr{j}": xr + d_rise, f"yf{j}": xf + d_fall})
    return r


def test_duty_and_delay_known():
    f = 2.34e9
    T = 1 / f
    duty, delay = buf.figures(crossings(f, 100e-12, 130e-12), f)
    # high time T/2 + 30 ps: 50 % + 100 x 30 ps / 427.35 ps = 57.02 %
    assert duty == pytest.approx(50 + 100 * 30e-12 / T, abs=1e-9)
    assert duty == pytest.approx(57.02, abs=0.01)
    assert delay == pytest.approx(115e-12, rel=1e-9)


def test_duty_sign_follows_the_late_edge():
    f = 2.46e9
    lo, _ = buf.figures(crossings(f, 130e-12, 100e-12), f)    # rising edge late: short high time
    hi, _ = buf.figures(crossings(f, 100e-12, 130e-12), f)
    assert lo < 50 < hi
    assert lo + hi == pytest.approx(100, abs=1e-9)


def test_equal_delays_give_fifty_percent():
    f = 2.40e9
    duty, delay = buf.figures(crossings(f, 415e-12, 415e-12), f)
    assert duty == pytest.approx(50.0, abs=1e-9) and delay == pytest.approx(415e-12)


def test_delays_are_averaged_over_the_periods():
    f = 2.34e9
    r = crossings(f, 100e-12, 100e-12)
    for j in range(1, N + 1):
        r[f"yr{j}"] += (1 if j % 2 else -1) * 10e-12     # +/- 10 ps alternately: mean unchanged
    r["yf1"] += 40e-12                                 # one late fall: mean fall delay + 2 ps
    duty, delay = buf.figures(r, f)
    assert delay == pytest.approx(101e-12, rel=1e-9)
    assert duty == pytest.approx(50 + 100 * 2e-12 * f, abs=1e-9)


def test_wrong_input_period_fails():
    r = crossings(2.46e9, 100e-12, 100e-12)
    with pytest.raises(BenchError, match="period"):
        buf.figures(r, 2.34e9)


@pytest.mark.parametrize("d", [-5e-12, 0.0, 1 / 2.34e9 + 1e-12])
def test_edge_outside_one_period_fails(d):
    f = 2.34e9
    r = crossings(f, 100e-12, 100e-12)
    r["yr7"] = r["xr7"] + d
    with pytest.raises(BenchError, match="output edge"):
        buf.figures(r, f)


def test_measure_scales_the_drive_and_tags_each_frequency(ctx, monkeypatch):
    vs, rp, cm = 0.17, 620.0, 0.85
    delays = {"2g34": (100e-12, 120e-12), "2g46": (110e-12, 100e-12)}

    def answer(job):
        name = job[0]                                  # buf_<tag>_<1|2>
        tag = name.split("_")[1]
        f = dict(buf.FREQS)[tag]
        r = crossings(f, *delays[tag])
        r.update(sw=0.85 * vs if name.endswith("_1") else 0.99 * vs, cmg=cm - 0.01,
                 cin_ff=14.1 if tag == "2g34" else 99.0)
        return r
    seen = stub_runs(monkeypatch, buf, answer)
    prev = {"vco": {"vco_rp_ohm": rp, "vco_swing_min_v": vs, "vco_swing_cm_v": cm}}
    out = buf.measure(ctx, prev)
    # the second decks' drive: 2 Vs / Rp scaled by the swing wanted over the swing the first got
    i0 = 2 * vs / rp
    for deck in seen[1]:
        assert f"Iip tcm tp sin(0 {i0 / 0.85:.6e}" in deck[1]
    for tag, f in buf.FREQS:
        dr, df = delays[tag]
        assert out[f"buf_duty_{tag}_pct"] == pytest.approx(50 + 100 * (df - dr) * f)
        assert out[f"buf_delay_{tag}_ps"] == pytest.approx((dr + df) / 2 * 1e12)
        assert out[f"buf_swing_{tag}_v"] == pytest.approx(0.99 * vs)
    assert out["buf_dcc_cin_ff"] == 14.1                    # at 2.34 GHz


def test_measure_without_the_vco_part_fails(ctx, monkeypatch):
    stub_runs(monkeypatch, buf, lambda job: pytest.fail("no deck may run"))
    with pytest.raises(BenchError, match="vco part"):
        buf.measure(ctx, {"vco": {"vco_rp_ohm": 620.0, "vco_swing_min_v": 0.17}})


def test_measure_with_a_collapsed_input_fails(ctx, monkeypatch):
    def answer(job):
        f = dict(buf.FREQS)[job[0].split("_")[1]]
        return {**crossings(f, 1e-10, 1e-10), "sw": 0.01, "cmg": 0.8, "cin_ff": 14.0}
    stub_runs(monkeypatch, buf, answer)
    prev = {"vco": {"vco_rp_ohm": 620.0, "vco_swing_min_v": 0.17, "vco_swing_cm_v": 0.85}}
    with pytest.raises(BenchError, match="input swing"):
        buf.measure(ctx, prev)


# ---- the deck's own measures, on ideal waveforms (ngspice) ----

def test_deck_measures_on_ideal_edges(ctx):
    # the input: a 0.17 V-a-side sine at 0.85 V, rising through its differential zero at k T; the
    # output: 30 ps edges crossing vdd/2 100 ps after each input rise and 130 ps after each fall;
    # the corrector's input: 14 fF behind the deck's current probe
    f, vdd, dr, df, e = 2.34e9, ctx.vdd, 100e-12, 130e-12, 30e-12
    T = 1 / f
    name, body, expect = buf.deck(ctx, "2g34", f, 620.0, 5e-4, 0.85, 9)
    control = body[body.index(".control"):]
    td = dr - e / 2
    pw = T / 2 + df - dr - e
    deck = f"""Vtp tp 0 sin(0.85 0.17 {f:.6e})
Vtn tn 0 sin(0.85 -0.17 {f:.6e})
Vbo bo 0 PULSE(0 {vdd} {td:.6e} {e:.3e} {e:.3e} {pw:.6e} {T:.6e})
Vpin bo bo_dcc 0
Cdcc bo_dcc 0 14f
.option method=trap
{control}"""
    r = run_deck(ctx, "buf_ideal", deck, expect)
    duty, delay = buf.figures(r, f)
    assert duty == pytest.approx(50 + 100 * (df - dr) / T, abs=0.02)
    assert delay == pytest.approx((dr + df) / 2, abs=0.3e-12)
    assert r["sw"] == pytest.approx(0.17, rel=1e-3) and r["cmg"] == pytest.approx(0.85, abs=1e-3)
    assert r["cin_ff"] == pytest.approx(14.0, rel=1e-3)
