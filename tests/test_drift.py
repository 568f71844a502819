"""Tests of benches/parts/drift.py: band search's choice, the vctrl a frozen band needs, the band
step, the worst-placement margin, and the figures of measure, on straight tuning curves whose
answers follow by hand."""
import os

import pytest

from conftest import CASES, FakeCtx, stub_runs
from parts import drift
from spice import BenchError

COLD, HOT = drift.T_COLD, drift.T_HOT
LEVELS = drift.levels_for(1.8)          # 0.4 .. 1.3 V in 0.1 V, with 0.85 and 0.9
F0, S, K = 2.474e9, 40e6, 100e6       # band b at cold: F0 - b S + K (v - 0.4)


def curve(b, shift=0.0, k=K):
    return [(v, F0 - b * S + k * (v - 0.4) + shift) for v in LEVELS]


def sims_for(d_hot, bands_cold=(2, 3, 4), bands_hot=(2, 3)):
    s = {(b, COLD): curve(b) for b in bands_cold}
    s.update({(b, HOT): curve(b, d_hot) for b in bands_hot})
    return s


# At vctrl 0.9 V, cold: band 3 at 2.404 GHz (10 MHz above 2.394), band 4 at 2.364 (30 below).
# Hot, 35 MHz slower: band 2 at 2.409 (15 above), band 3 at 2.369 (25 below).

def test_choose_first_asks_for_the_start_band():
    assert drift.choose({}, COLD, 0.9) == ("need", drift.START_BAND)


def test_choose_walks_toward_the_target():
    assert drift.choose({(3, COLD): curve(3)}, COLD, 0.9) == ("need", 4)     # 3 above: lower band
    assert drift.choose({(3, HOT): curve(3, -35e6)}, HOT, 0.9) == ("need", 2)


def test_choose_takes_the_nearer_of_the_bracketing_pair():
    s = sims_for(-35e6)
    assert drift.choose(s, COLD, 0.9) == ("band", 3)
    assert drift.choose(s, HOT, 0.9) == ("band", 2)


def test_choose_tie_goes_to_the_upper_band():
    # 20 MHz above and 20 MHz below 2.394 GHz at the search voltage: the upper band (lower code)
    s = {(3, COLD): [(1.0, 2.414e9)], (4, COLD): [(1.0, 2.374e9)]}
    assert drift.choose(s, COLD, 1.0) == ("band", 3)
    s = {(3, COLD): [(1.0, 2.414e9)], (4, COLD): [(1.0, 2.375e9)]}
    assert drift.choose(s, COLD, 1.0) == ("band", 4)


def test_choose_at_the_ends_of_the_bands():
    assert drift.choose({(7, COLD): curve(7, 200e6)}, COLD, 0.9) == ("band", 7)
    assert drift.choose({(0, COLD): curve(0, -200e6)}, COLD, 0.9) == ("band", 0)


def test_choose_refuses_bands_out_of_order():
    s = {(3, COLD): curve(4), (4, COLD): curve(3)}
    with pytest.raises(BenchError, match="not below"):
        drift.choose(s, COLD, 0.9)


def test_f_at_needs_a_measured_level():
    assert drift.f_at(curve(3), 0.85) == pytest.approx(F0 - 3 * S + K * 0.45)
    with pytest.raises(BenchError):
        drift.f_at(curve(3), 0.95)


# ---- vctrl for a frequency ----

def test_vctrl_for_inside_the_reach():
    tab = curve(3, -35e6)                      # 2.319 GHz at 0.4 V, + 100 MHz/V
    v, ok, short = drift.vctrl_for(tab, 2.388e9)
    assert (v, ok, short) == (pytest.approx(1.09), True, 0.0)
    assert drift.vctrl_for(tab, 2.400e9)[0] == pytest.approx(1.21)


def test_vctrl_for_beyond_the_reach_gives_the_bound_and_the_shortfall():
    tab = curve(3, -35e6)                      # 2.319 .. 2.409 GHz
    assert drift.vctrl_for(tab, 2.420e9) == (drift.V_HI, False, pytest.approx(11e6))
    assert drift.vctrl_for(tab, 2.300e9) == (drift.V_LO, False, pytest.approx(19e6))


def test_vctrl_for_a_falling_curve_out_of_reach_fails():
    tab = [(v, 2.5e9 - 1e8 * v) for v in LEVELS]
    with pytest.raises(BenchError, match="does not rise"):
        drift.vctrl_for(tab, 2.0e9)


# ---- the band step and the worst placement ----

def test_step_at():
    s = sims_for(-35e6)
    assert drift.step_at(s, COLD, 0.9, 3) == pytest.approx(S)
    assert drift.step_at(s, HOT, 0.9, 2) == pytest.approx(S)
    assert drift.step_at({(3, COLD): curve(3), (2, COLD): curve(2)}, COLD, 0.9, 3) is None


def test_worst_margin_cold_to_hot():
    # cold -> hot: band 3, 2.404 GHz at 0.9 V, step 40 MHz; hot it spans 2.319 - 2.409 GHz:
    #   up = 2.409 - 2.404 - 0.006 - 0.020 = -21 MHz, down = 2.404 - 2.319 - 0.026 = +59 MHz
    # hot -> cold: band 2, 2.409 GHz; cold it spans 2.394 - 2.484 GHz:
    #   up = 2.484 - 2.409 - 0.026 = +49 MHz, down = 2.409 - 2.394 - 0.026 = -11 MHz
    assert drift.worst_margin(sims_for(-35e6), 0.9) == pytest.approx(-21e6)


def test_worst_margin_hot_to_cold():
    # 35 MHz faster when hot: cold -> hot band 3 (up +49, down -11 MHz); hot -> cold band 4,
    # 2.399 GHz at 0.9 V, cold 2.314 - 2.404 GHz: up -21, down +59 MHz
    s = sims_for(35e6, bands_cold=(3, 4), bands_hot=(3, 4, 5))
    assert drift.choose(s, HOT, 0.9) == ("band", 4)
    assert drift.worst_margin(s, 0.9) == pytest.approx(-21e6)


def test_worst_margin_without_a_bracketing_pair_is_none():
    # every band above 2.394 GHz: the search ends on band 7, with no step to place it by
    s = {(b, t): curve(b, 300e6) for b in (6, 7) for t in (COLD, HOT)}
    assert drift.choose(s, COLD, 0.9) == ("band", 7)
    assert drift.step_at(s, COLD, 0.9, 7) is None
    assert drift.worst_margin(s, 0.9) is None


def test_hold_rows():
    rows = drift.hold(sims_for(-35e6), 0.9)
    got = [(r["t_choose"], r["t_run"], r["band"], r["f"], round(r["v"], 6), r["ok"]) for r in rows]
    assert got == [(COLD, HOT, 3, 2.388e9, 1.09, True), (COLD, HOT, 3, 2.400e9, 1.21, True),
                   (HOT, COLD, 2, 2.388e9, 0.4, False), (HOT, COLD, 2, 2.400e9, 0.46, True)]
    assert rows[2]["short"] == pytest.approx(6e6)


# ---- measure, with the decks stood in for ----

def test_measure_figures(tmp_path, monkeypatch, capsys):
    ctx = FakeCtx(dir=tmp_path, vdd=1.8, corner="ss_125C_1v71",
                  header=os.path.join(CASES, "drift", "header_ss.spice"))
    k_hot = 110e6                               # hot: 45 MHz slower at 0.4 V, 10 MHz/V steeper

    def f(b, t, v):
        return F0 - b * S + (K if t == COLD else k_hot) * (v - 0.4) - (45e6 if t == HOT else 0)

    def answer(job):
        b, tag = job[0].split("_")[1:]
        b, t = int(b[1:]), COLD if tag == "cold" else HOT
        r = {f"f_b{b}_{k}": f(b, t, v) for k, v in enumerate(LEVELS)}
        r["idd_last_ma"] = 3.0 if t == COLD else 3.5
        return r
    stub_runs(monkeypatch, drift, answer)
    out = drift.measure(ctx, {})
    # search at vdd/2 = 0.9 V: cold, band 3 at 2.404 GHz (band 4 at 2.364); hot, band 2 at
    # 2.404 (band 3 at 2.364)
    assert (out["drift_c2h_band"], out["drift_h2c_band"]) == (3, 2)
    # band 3 run hot: 2.309 GHz + 110 MHz/V from 0.4 V: 2.388 at 1.1182, 2.400 at 1.2273 V;
    # band 2 run cold: 2.394 GHz + 100 MHz/V: 2.388 out of reach (0.4 V, 6 MHz short), 2.400 at 0.46
    assert out["drift_vctrl_min_v"] == pytest.approx(0.4)
    assert out["drift_vctrl_max_v"] == pytest.approx(0.4 + 0.091 / 0.11)
    assert out["drift_reach_ok"] == 0
    assert out["drift_short_mhz"] == pytest.approx(6.0)
    # the VCO's own shift at band 3, 0.9 V: -45 + 10 x 0.5 = -40 MHz; over all levels -45 .. -36
    assert out["drift_mhz"] == pytest.approx(-40.0)
    assert out["drift_mhz_min"] == pytest.approx(-45.0)
    assert out["drift_mhz_max"] == pytest.approx(-36.0)
    # no drift: band 3 cold (2.354 GHz + 100 MHz/V): 0.74 and 0.86 V; band 2 hot (2.349 GHz
    # + 110 MHz/V): 0.7545 and 0.8636 V
    assert out["nodrift_vctrl_min_v"] == pytest.approx(0.74)
    assert out["nodrift_vctrl_max_v"] == pytest.approx(0.4 + 0.051 / 0.11)
    # worst placement: cold -> hot band 3 (2.404 GHz, step 40 MHz) run hot over 2.309 - 2.408:
    # up 2.408 - 2.404 - 0.006 - 0.020 = -22 MHz; hot -> cold band 2 over 2.394 - 2.484: down -16
    assert out["drift_worst_margin_mhz"] == pytest.approx(-22.0)
    printed = capsys.readouterr().out
    for line in ("drift_cold_idd_ma = 3\n", "drift_hot_idd_ma = 3.5\n", "drift_same_band = 0\n",
                 "drift_c2h_band = 3\n", "drift_h2c_band = 2\n", "drift_reach_ok = 0\n"):
        assert line in printed


def test_measure_refuses_no_oscillation(tmp_path, monkeypatch):
    ctx = FakeCtx(dir=tmp_path, header=os.path.join(CASES, "drift", "header_ss.spice"))

    def answer(job):
        b = int(job[0].split("_")[1][1:])
        r = {f"f_b{b}_{k}": 2.4e9 for k in range(len(LEVELS))}
        r["f_b3_4"] = 0.9e9
        return {**r, "idd_last_ma": 3.0}
    stub_runs(monkeypatch, drift, answer)
    with pytest.raises(BenchError, match="no oscillation"):
        drift.measure(ctx, {})


def test_header_without_a_process_fails(tmp_path):
    with pytest.raises(BenchError, match="process is unknown"):
        drift._header_process(os.path.join(CASES, "spice", "header.spice"))
    assert drift._header_process(os.path.join(CASES, "drift", "header_ss.spice")) == "ss"
