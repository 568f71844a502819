"""Tests of benches/parts/margin.py: vds - vdsat of each device (the deck's own expressions,
evaluated on known operating points) and the least over devices and decks, the decks stood in
for."""
import re

import pytest

from conftest import stub_runs
from parts import margin
from spice import BenchError


def margin_of(devs, lab, vds, vdsat):
    """Evaluate the deck's `let mg_LAB = ...` line with the device's vds and vdsat."""
    _, ctl = margin._margin_lines(devs, 4e-9, 12e-9)
    line = next(l for l in ctl if l.startswith(f"let mg_{lab} = "))
    expr = line.split(" = ", 1)[1]
    expr = re.sub(r"@m\.[\w.]+\[vdsat\]", repr(vdsat), expr)
    expr = re.sub(r"@m\.[\w.]+\[vds\]", repr(vds), expr)
    assert "@" not in expr
    return eval(expr, {"abs": abs})


def test_nmos_margin_is_vds_less_vdsat():
    assert margin_of(margin.C2C, "XM1", 0.45, 0.12) == pytest.approx(0.33)
    assert margin_of(margin.C2C, "XMT", 0.10, 0.14) == pytest.approx(-0.04)   # in triode


def test_pmos_margin_takes_magnitudes():
    # a PMOS's vds and vdsat are negative in BSIM4's report: |vds| - |vdsat|
    assert margin_of(margin.DCC, "Xm3", -0.60, -0.20) == pytest.approx(0.40)
    assert margin_of(margin.DCC, "Xm4", -0.15, -0.20) == pytest.approx(-0.05)


def test_each_device_measured_over_the_window():
    save, ctl = margin._margin_lines(margin.DCC, 230e-9, 250e-9)
    for lab, path, model, pmos in margin.DCC:
        ref = f"@m.{path}.{model}"
        assert f"save {ref}[vds] {ref}[vdsat] {ref}[id]" in save
        assert f"meas tran m_{lab} min mg_{lab} from=2.3000e-07 to=2.5000e-07" in ctl


def _figs(devs, margins_mv):
    r = {}
    for (lab, *_), m in zip(devs, margins_mv):
        r[f"m_{lab.lower()}"] = m / 1e3
        r[f"id_{lab.lower()}"] = -20e-6
    return r


def run(monkeypatch, ctx, c2c, dcc50, dcc45, dcc55):
    extra_c = {"f0_hi": 1.8, "f0_lo": 1.2, "t_min": 0.3}
    extra_d = {"vc_end": 0.9, "vc_prev": 0.9, "tl_min": 0.2, "oa_avg": 0.9, "a_xm2": 0.3,
               "a_xm4": 0.1}
    figs = {"margin_c2c": {**_figs(margin.C2C, c2c), **extra_c},
            "margin_dcc_50": {**_figs(margin.DCC, dcc50), **extra_d},
            "margin_dcc_45": {**_figs(margin.DCC, dcc45), **extra_d},
            "margin_dcc_55": {**_figs(margin.DCC, dcc55), **extra_d}}
    stub_runs(monkeypatch, margin, lambda job: figs[job[0]])
    return margin.measure(ctx, {})


BASE = [150.0, 140.0, 130.0, 120.0, 110.0]


@pytest.mark.parametrize("c2c,least", [([90.0, 60.0, 75.0], 60.0), ([60.0, 90.0, 75.0], 60.0),
                                       ([90.0, 75.0, -12.5], -12.5)])
def test_c2c_is_the_least_device(monkeypatch, ctx, c2c, least):
    out = run(monkeypatch, ctx, c2c, BASE, BASE, BASE)
    assert out["margin_c2c_in_mv"] == pytest.approx(least)


@pytest.mark.parametrize("deck", [0, 1, 2])
def test_dcc_is_the_least_over_devices_and_decks(monkeypatch, ctx, deck):
    decks = [list(BASE), list(BASE), list(BASE)]
    decks[deck][3] = 42.0                     # Xm3 in one deck
    decks[(deck + 1) % 3][1] = 55.0           # Xm2 in another, larger
    out = run(monkeypatch, ctx, [90.0] * 3, *decks)
    assert out["margin_dcc_int_mv"] == pytest.approx(42.0)
    assert out["margin_c2c_in_mv"] == pytest.approx(90.0)


@pytest.mark.parametrize("k", [0, 1, 2])
def test_a_nan_margin_fails(monkeypatch, ctx, k):
    c2c = [90.0, 80.0, 70.0]
    c2c[k] = float("nan")
    with pytest.raises(BenchError, match="NaN"):
        run(monkeypatch, ctx, c2c, BASE, BASE, BASE)


@pytest.mark.parametrize("k", [0, 4])
def test_a_nan_margin_in_the_corrector_fails(monkeypatch, ctx, k):
    d = list(BASE)
    d[k] = float("nan")
    with pytest.raises(BenchError, match="NaN"):
        run(monkeypatch, ctx, [90.0] * 3, BASE, d, BASE)


def test_vc_place_in_the_output_range(monkeypatch, ctx):
    # vc 0.9 V with Xm2 0.3 V above its vdsat and Xm4 0.1 V: range 0.6-1.0 V, vc at 75 %
    out = run(monkeypatch, ctx, [90.0] * 3, BASE, BASE, BASE)
    assert out["margin_dcc_vc_v"] == pytest.approx(0.9)
    assert out["margin_dcc_vc_lo_v"] == pytest.approx(0.6)
    assert out["margin_dcc_vc_hi_v"] == pytest.approx(1.0)
    assert out["margin_dcc_vc_place_pct"] == pytest.approx(75.0)


@pytest.mark.parametrize("below,above,place", [(0.2, 0.2, 50.0), (-0.05, 0.25, -25.0),
                                               (0.0, 0.4, 0.0)])
def test_vc_range_known(below, above, place):
    vc, lo, hi, p = margin.vc_range({"vc_end": 1.0, "a_xm2": below, "a_xm4": above})
    assert (lo, hi) == (pytest.approx(1.0 - below), pytest.approx(1.0 + above))
    assert p == pytest.approx(place)


@pytest.mark.parametrize("below,above", [(-0.2, 0.1), (float("nan"), 0.1), (0.0, 0.0)])
def test_vc_range_empty_fails(below, above):
    with pytest.raises(BenchError, match="output range"):
        margin.vc_range({"vc_end": 1.0, "a_xm2": below, "a_xm4": above})
