"""Tests of model/loop_gain.py: the filter's transimpedance, the loop's bandwidth and phase
margin on loops whose answers are known in closed form, and the parameter lookups."""
import cmath
import math
import os

import numpy as np
import pytest

import loop_gain
from conftest import CASES


def params(r1, c1, c2=0.0, r3=1.0, c3=0.0, icp=100e-6, kv=200e6, f_ref=1e30, t_mmd=0.0,
           cvar=(0.0, 0.0, 0.0), cw=(0.0, 0.0), pump=None):
    """A parameter set as read_params gives it: band 0 with a constant Kvco, a flat pump table."""
    return {"vdd": 1.8, "f_ref": f_ref, "t_mmd": t_mmd, "r1": r1, "c1": c1, "c2": c2, "r3": r3,
            "c3": c3, "cw_vcp": cw[0], "cw_vctrl": cw[1], "cvar_0v4": cvar[0], "cvar_mid": cvar[1],
            "cvar_1v3": cvar[2], "i_up_01": icp, "i_dn_01": icp,
            "pump": pump or [(0.4, 1.0, 1.0), (1.3, 1.0, 1.0)],
            "vco": {0: [(0.4, 2.3e9), (0.9, 2.3e9 + 0.5 * kv), (1.3, 2.3e9 + 0.9 * kv)]}}


# ---- the filter ----

def z_direct(p, s, v):
    """vctrl for 1 A into vcp from the three nodes' admittance matrix, solved numerically."""
    g1, g3 = 1 / p["r1"], 1 / p["r3"]
    c2t = p["c2"] + p["cw_vcp"]
    c3t = p["c3"] + p["cw_vctrl"] + loop_gain.cvar(p, v)
    y = np.array([[g1 + s * p["c1"], -g1, 0], [-g1, g1 + g3 + s * c2t, -g3],
                  [0, -g3, g3 + s * c3t]], dtype=complex)
    return np.linalg.solve(y, np.array([0, 1, 0], dtype=complex))[2]


@pytest.mark.parametrize("f", [1e3, 1e5, 1e6, 7e6, 3e7])
def test_z_filter_solves_the_three_nodes(f):
    p = params(8.5e3, 150e-12, 1.5e-12, 1.5e3, 2.4e-12, cvar=(2.25e-12, 1.77e-12, 1.35e-12),
               cw=(50e-15, 20e-15))
    s = 2j * math.pi * f
    assert loop_gain.z_filter(p, s, 0.7) == pytest.approx(z_direct(p, s, 0.7), rel=1e-9)


def test_z_filter_second_order_is_r_plus_one_over_sc():
    p = params(10e3, 100e-12)                      # no C2, no C3: R1 + 1 / (s C1)
    for f in (1e4, 1e6, 1e8):
        s = 2j * math.pi * f
        assert loop_gain.z_filter(p, s, 0.9) == pytest.approx(10e3 + 1 / (s * 100e-12), rel=1e-9)


# ---- bandwidth and phase margin ----

def type2_second_order(fc, pm_deg, c1=100e-12, n=24, kv=200e6):
    """R1, C1 and Icp that put |G| = 1 at fc with a phase margin pm: G = Icp Kvco (1 + s R1 C1) /
    (s^2 C1 N); arg G = -180 + atan(w R1 C1), |G| = Icp Kvco sqrt(1 + (w R1 C1)^2) / (w^2 C1 N)."""
    w = 2 * math.pi * fc
    tau = math.tan(math.radians(pm_deg)) / w
    icp = w * w * c1 * n / (kv * math.sqrt(1 + (w * tau) ** 2))
    return tau / c1, c1, icp


@pytest.mark.parametrize("fc,pm", [(1e6, 60.0), (1e6, 45.0), (2.5e6, 70.0), (300e3, 30.0)])
def test_ideal_type2_loop(fc, pm):
    r1, c1, icp = type2_second_order(fc, pm)
    p = params(r1, c1, icp=icp)
    got_fc, got_pm, i, kv, delay = loop_gain.bandwidth_margin(p, 0, 0.9)
    assert got_fc == pytest.approx(fc, rel=1e-6)
    assert got_pm == pytest.approx(pm, abs=1e-4)
    assert i == pytest.approx(icp) and kv == pytest.approx(200e6) and delay == pytest.approx(0, abs=1e-20)


def test_delay_costs_phase_not_gain():
    # half a 100 MHz reference period and 1 ns of divider: 6 ns, 2.16 deg at 1 MHz
    r1, c1, icp = type2_second_order(1e6, 60.0)
    fc, pm, _, _, delay = loop_gain.bandwidth_margin(params(r1, c1, icp=icp, f_ref=100e6,
                                                            t_mmd=1e-9), 0, 0.9)
    assert delay == pytest.approx(6e-9)
    assert fc == pytest.approx(1e6, rel=1e-6)
    assert pm == pytest.approx(60.0 - 360 * 1e6 * 6e-9, abs=1e-4)


def test_third_order_at_its_peak_phase():
    # R1 C1 with C2 across: zero at 1 / (R1 C1), pole at (C1 + C2) / (R1 C1 C2); the phase peaks at
    # their geometric mean with atan(sqrt(b)) - atan(1 / sqrt(b)), b = 1 + C1 / C2 (11: 56.44 deg)
    c1, c2, n, kv = 150e-12, 15e-12, 24, 200e6
    fc = 1.2e6
    w = 2 * math.pi * fc
    b = 1 + c1 / c2
    tz = math.sqrt(b) / w                          # w = 1 / sqrt(tz tp), tz / tp = b
    r1 = tz / c1
    ct = c1 + c2
    z = (1 + 1j * w * tz) / (1j * w * ct * (1 + 1j * w * tz / b))
    icp = n * w / (kv * abs(z))
    fc_got, pm, _, _, _ = loop_gain.bandwidth_margin(params(r1, c1, c2, icp=icp, kv=kv), 0, 0.9)
    assert fc_got == pytest.approx(fc, rel=1e-6)
    assert pm == pytest.approx(math.degrees(math.atan(math.sqrt(b)) - math.atan(1 / math.sqrt(b))),
                               abs=1e-4)
    assert pm == pytest.approx(56.44, abs=0.01)


def test_gain_scales_with_n():
    # the same loop at N = 48: |G| halves, so at the old fc it is below 1 and fc moves down
    r1, c1, icp = type2_second_order(1e6, 60.0)
    p = params(r1, c1, icp=icp)
    g, *_ = loop_gain.open_loop(p, 0, 0.9, n=48)
    assert abs(g(1e6)) == pytest.approx(0.5, rel=1e-9)
    fc48, *_ = loop_gain.bandwidth_margin(p, 0, 0.9, n=48)
    assert fc48 < 1e6


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        loop_gain.bandwidth_margin(params(10e3, 100e-12, icp=1e-15), 0, 0.9)


# ---- lookups ----

def test_cvar_lines_through_the_three_points():
    p = params(1, 1, cvar=(3e-12, 2e-12, 1e-12))      # vdd/2 = 0.9 V
    assert loop_gain.cvar(p, 0.2) == 3e-12
    assert loop_gain.cvar(p, 0.4) == 3e-12
    assert loop_gain.cvar(p, 0.65) == pytest.approx(2.5e-12)
    assert loop_gain.cvar(p, 0.9) == pytest.approx(2e-12)
    assert loop_gain.cvar(p, 1.1) == pytest.approx(1.5e-12)
    assert loop_gain.cvar(p, 1.3) == pytest.approx(1e-12)
    assert loop_gain.cvar(p, 1.6) == 1e-12


def test_icp_takes_the_pump_table_at_vcp():
    p = params(1, 1, pump=[(0.4, 0.9, 1.1), (0.9, 1.0, 1.0), (1.3, 1.2, 0.8)])
    p["i_up_01"], p["i_dn_01"] = 100e-6, 120e-6
    assert loop_gain.icp(p, 0.9) == pytest.approx(110e-6)
    assert loop_gain.icp(p, 0.65) == pytest.approx(0.5 * (100e-6 * 0.95 + 120e-6 * 1.05))
    assert loop_gain.icp(p, 1.1) == pytest.approx(0.5 * (100e-6 * 1.1 + 120e-6 * 0.9))
    assert loop_gain.icp(p, 0.1) == pytest.approx(0.5 * (100e-6 * 0.9 + 120e-6 * 1.1))   # held
    assert loop_gain.icp(p, 1.6) == pytest.approx(0.5 * (100e-6 * 1.2 + 120e-6 * 0.8))


def test_kvco_takes_the_segment_at_vctrl():
    p = {"vco": {3: [(0.4, 2.30e9), (0.5, 2.32e9), (0.6, 2.35e9), (0.7, 2.36e9)]}}
    assert loop_gain.kvco(p, 3, 0.45) == pytest.approx(200e6)
    assert loop_gain.kvco(p, 3, 0.5) == pytest.approx(200e6)
    assert loop_gain.kvco(p, 3, 0.55) == pytest.approx(300e6)
    assert loop_gain.kvco(p, 3, 0.69) == pytest.approx(100e6)
    assert loop_gain.kvco(p, 3, 0.9) == pytest.approx(100e6)       # beyond: the last segment
    assert loop_gain.kvco(p, 3, 0.2) == pytest.approx(200e6)


def test_interp_carries_the_end_segments_on():
    xs, ys = [0.0, 1.0, 2.0], [0.0, 10.0, 40.0]
    assert loop_gain.interp(0.5, xs, ys) == pytest.approx(5.0)
    assert loop_gain.interp(1.5, xs, ys) == pytest.approx(25.0)
    assert loop_gain.interp(-1.0, xs, ys) == pytest.approx(-10.0)
    assert loop_gain.interp(3.0, xs, ys) == pytest.approx(70.0)


def test_read_params_of_a_corner_table():
    p = loop_gain.read_params(os.path.join(CASES, "model_params_tt_025C_1v80.txt"))
    assert p["corner"] == "tt_025C_1v80"
    assert p["vdd"] == 1.8 and p["f_ref"] == 1e8
    assert sorted(p["vco"]) == list(range(8))
    for pts in p["vco"].values():
        assert [v for v, _ in pts] == sorted(v for v, _ in pts)
    assert p["pump"] == sorted(p["pump"]) and len(p["pump"]) >= 3
    fc, pm, *_ = loop_gain.bandwidth_margin(p, 4, 0.9)
    assert 1e5 < fc < 1e7 and 0 < pm < 90
