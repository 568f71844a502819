"""Tests of benches/parts/buf.py: duty and delay from the input's and the output's crossings."""
import pytest

from conftest import stub_runs
from parts import buf
from spice import BenchError, run_deck

N = buf.N_MEAS


def crossings(f, d_rise, d_fall, t0=20e-9 - 21 / 2.4e9, high=None):
    """The deck's figures for an input of frequency f (rising zero crossings at t0 + j T, falling
    `high` later, half a period unless given) and an output that rises d_rise after each input
    rise and falls d_fall after each input fall."""
    T = 1 / f
    high = T / 2 if high is None else high
    r = {}
    for j in range(1, N + 1):
        xr = t0 + (j - 1) * T
        xf = xr + high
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

    # the gain decks at 2.34 GHz: the input high for 45 / 55 % of a period, the output's falls
    # 10 ps later than its rises at 45 % and 4 ps earlier at 55 %
    gain_delays = {"gain45": (100e-12, 110e-12), "gain55": (100e-12, 96e-12)}

    def answer(job):
        name = job[0]                                  # buf_<tag>_<1|2>
        tag = name.split("_")[1]
        if tag in gain_delays:
            f = buf.FREQS[0][1]
            r = crossings(f, *gain_delays[tag], high=int(tag[4:]) / 100 / f)
        else:
            f = dict(buf.FREQS)[tag]
            r = crossings(f, *delays[tag])
        r.update(sw=0.85 * vs if name.endswith("_1") else 0.99 * vs, cmg=cm - 0.01,
                 cin_ff=14.1 if tag == "2g34" else 99.0)
        return r
    seen = stub_runs(monkeypatch, buf, answer)
    prev = {"vco": {"vco_rp_ohm": rp, "vco_swing_min_v": vs, "vco_swing_cm_v": cm}}
    out = buf.measure(ctx, prev)
    # the second decks' drive: 2 Vs / Rp scaled by the swing wanted over the swing the first got;
    # the gain decks take the 2g34 deck's drive and a second harmonic for their duty
    i0 = 2 * vs / rp
    assert [d[0] for d in seen[1]] == ["buf_2g34_2", "buf_2g46_2", "buf_gain45_2", "buf_gain55_2"]
    for deck in seen[1]:
        assert f"Iip tcm tp sin(0 {i0 / 0.85:.6e}" in deck[1]
    for deck, d in zip(seen[1][2:], (45, 55)):
        assert f"Vh2p inp tp sin(0 {buf.h2_ratio(d) * vs:.6e} {2 * 2.34e9:.6e} 0 0 90)" in deck[1]
    assert "Vh2p inp tp sin(0 0.000000e+00" in seen[1][0][1]
    for tag, f in buf.FREQS:
        dr, df = delays[tag]
        assert out[f"buf_duty_{tag}_pct"] == pytest.approx(50 + 100 * (df - dr) * f)
        assert out[f"buf_delay_{tag}_ps"] == pytest.approx((dr + df) / 2 * 1e12)
        assert out[f"buf_swing_{tag}_v"] == pytest.approx(0.99 * vs)
    assert out["buf_dcc_cin_ff"] == 14.1                    # at 2.34 GHz
    # out: 45 % + 10 ps and 55 % - 4 ps of 427.35 ps: 47.340 and 54.064 %; gain 6.724 / 10
    f = 2.34e9
    assert out["buf_duty_in45_pct"] == pytest.approx(45.0) and out["buf_duty_in55_pct"] == pytest.approx(55.0)
    assert out["buf_duty_out45_pct"] == pytest.approx(45 + 100 * 10e-12 * f)
    assert out["buf_duty_out55_pct"] == pytest.approx(55 - 100 * 4e-12 * f)
    assert out["buf_duty_gain"] == pytest.approx((10 - 100 * 14e-12 * f) / 10)
    assert out["buf_duty_gain"] == pytest.approx(0.6724, abs=1e-4)


def test_input_duty_with_falls_before_rises():
    f = 2.4e9
    T = 1 / f
    r = crossings(f, 100e-12, 100e-12, high=0.45 * T)
    assert buf.input_duty(r, f) == pytest.approx(45.0)
    # the window starts inside a high level: the j-th fall comes before the j-th rise
    for j in range(1, N + 1):
        r[f"xf{j}"] -= T
    assert buf.input_duty(r, f) == pytest.approx(45.0)


@pytest.mark.parametrize("d", [45.0, 50.0, 55.0, 40.0])
def test_second_harmonic_gives_the_duty(d):
    # sample sin(x) + b cos(2x) densely over one period: the share above 0 is d %
    import numpy as np
    b = buf.h2_ratio(d)
    x = np.linspace(0, 2 * np.pi, 2_000_001)[:-1]
    assert 100 * np.mean(np.sin(x) + b * np.cos(2 * x) > 0) == pytest.approx(d, abs=1e-3)
    if d == 45.0:
        assert b == pytest.approx(-0.1645, abs=1e-4)


def test_gain_needs_a_step():
    with pytest.raises(BenchError, match="no step"):
        buf.duty_gain([(49.0, 50.0), (51.0, 50.5)])
    g = buf.duty_gain([(45.0, 52.0), (55.0, 50.0)])
    assert g["buf_duty_gain"] == pytest.approx(-0.2)       # reversed: a negative gain


def test_measure_mm_reads_the_table_and_drives_the_floor(ctx, monkeypatch):
    table = ctx.path("divmm_tank.txt")
    with open(table, "w") as fh:
        fh.write("# a test table\nfin_ghz = 2.6\nswing_v = 0.26\ncm_v = 0.73\nrp_ohm = 230.0\n")
    from parts import divmm
    monkeypatch.setattr(divmm, "TABLE", table)
    f = buf.MM_F

    def answer(job):
        r = crossings(f, 100e-12, 108e-12)
        r.update(sw=0.8 * buf.MM_SWING if job[0].endswith("_1") else buf.MM_SWING, cmg=0.73,
                 cin_ff=14.0)
        return r
    seen = stub_runs(monkeypatch, buf, answer)
    out = buf.measure_mm(ctx, {})
    assert [j[0][0] for j in seen] == ["buf_2g40_1", "buf_2g40_2"]
    i0 = 2 * buf.MM_SWING / 230.0
    assert f"Iip tcm tp sin(0 {i0 / 0.8:.6e} {f:.6e})" in seen[1][0][1]
    assert "Vcm tcm 0 0.73000" in seen[1][0][1]
    assert out["buf_duty_2g40_pct"] == pytest.approx(50 + 100 * 8e-12 * f)
    assert out["buf_duty_in_2g40_pct"] == pytest.approx(50.0)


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
Vhp inp tp 0
Vhn inn tn 0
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


def test_gain_deck_input_has_its_duty(ctx):
    # the gain deck's own second-harmonic sources on an ideal 0.17 V-a-side tank sine: the input
    # (inp - inn) is high for 45 % of a period, as its crossings read by the deck's measures
    f, vdd = 2.34e9, ctx.vdd
    T = 1 / f
    name, body, expect = buf.deck(ctx, "gain45", f, 620.0, 5e-4, 0.85, 9, duty_in=45.0, vs=0.17)
    h2 = [l for l in body.splitlines() if l.startswith(("Vh2p", "Vh2n"))]
    assert len(h2) == 2
    control = body[body.index(".control"):]
    deck = "\n".join([f"Vtp tp 0 sin(0.85 0.17 {f:.6e})", f"Vtn tn 0 sin(0.85 -0.17 {f:.6e})", *h2,
                      f"Vbo bo 0 PULSE(0 {vdd} 50p 30p 30p {T / 2:.6e} {T:.6e})",
                      "Vpin bo bo_dcc 0", "Cdcc bo_dcc 0 14f", ".option method=trap", control])
    r = run_deck(ctx, "buf_gain_ideal", deck, expect)
    assert buf.input_duty(r, f) == pytest.approx(45.0, abs=0.05)
