"""Tests of model/noise_budget.py: the ISF from a synthetic record of phase steps, the pushing from
a synthetic settling, the 1/f^2 conversion from ISF and noise density, the gates' shares of Kvco,
the pump's windowed density, the loop's transfers, rj on spectra with closed-form answers, and
.noise files read, grouped and refused when garbled."""
import math
import os

import numpy as np
import pytest

import noise_budget as nb
from conftest import CASES

F0 = 2.4e9
KT = 1.380649e-23 * 300.15     # the three-resistor case ran at ngspice's default 27 C


# ---- the ISF from kicks ----

def h_true(th):
    """An ISF with a mean, a fundamental and a second harmonic, in rad/C."""
    return 0.05e12 + 0.5e12 * np.cos(th) + 0.1e12 * np.sin(2 * th)


def phase_record(kicks, q, drift=0.0, n_cycles=700, pts=80, seed=3):
    """t, v of sin(phi(t)), phi = 2 pi F0 t + drift (F0 t)^2 + the steps: phi steps by
    h_true(theta_k) q at each kick, theta_k = phi just before it, mod 2 pi (its phase since the
    last rising zero crossing); sampled at uneven steps."""
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(0.5, 1.5, n_cycles * pts) / (F0 * pts))
    smooth = lambda x: 2 * math.pi * F0 * x + drift * (F0 * x) ** 2
    phi = smooth(t)
    acc, ths = 0.0, []
    for tau in kicks:
        ths.append((smooth(tau) + acc) % (2 * math.pi))
        step = h_true(ths[-1]) * q
        phi[t >= tau] += step
        acc += step
    phase_record.theta = np.array(ths)
    return t, np.sin(phi)


def schedule(n=32, m=16, t0=50.03 / F0, per=16):
    return [t0 + i * (m + 1 / per) / F0 for i in range(n)]


def test_isf_from_synthetic_phase_steps():
    kicks = schedule()
    q = 20e-15
    t, v = phase_record(kicks, q)
    tc = nb.rising_zero(t, v)
    steps = nb.kick_steps(tc, kicks, 8, 6)
    th = np.array([s[0] for s in steps])
    h = np.array([s[1] for s in steps]) / q
    assert th == pytest.approx(phase_record.theta, abs=2e-3)
    assert h == pytest.approx(h_true(th), abs=0.003e12)
    assert [s[2] for s in steps] == pytest.approx([1 / F0] * len(kicks), rel=1e-6)
    c = nb.fourier_fit(th, h)
    assert c[0] == pytest.approx(0.05e12, abs=0.003e12)          # mean
    assert c[1] == pytest.approx(0.5e12, rel=0.01)               # cos theta
    assert c[2] == pytest.approx(0.0, abs=0.003e12)              # sin theta
    assert c[4] == pytest.approx(0.1e12, rel=0.03)               # sin 2 theta
    assert nb.fourier_eval(c, [0.0, math.pi]) == pytest.approx(h_true(np.array([0, math.pi])),
                                                               abs=0.005e12)


def test_isf_sign_an_advance_is_positive():
    # a charge that advances the crossings (earlier) is a positive dphi
    kicks = schedule(n=20)
    t, v = phase_record(kicks, 20e-15)
    steps = nb.kick_steps(nb.rising_zero(t, v), kicks, 8, 6)
    for th, dphi, _ in steps:
        assert math.copysign(1, dphi) == math.copysign(1, h_true(th))


def test_isf_with_the_period_drifting():
    kicks = schedule(n=32)
    q = 20e-15
    t, v = phase_record(kicks, q, drift=2e-6)                    # the period shrinks a little
    steps = nb.kick_steps(nb.rising_zero(t, v), kicks, 8, 6)
    h = np.array([s[1] for s in steps]) / q
    th = np.array([s[0] for s in steps])
    assert h == pytest.approx(h_true(th), abs=0.005e12)


def test_kick_steps_refuse_kicks_too_close_or_at_the_ends():
    t, v = phase_record(schedule(n=4), 20e-15, n_cycles=200)
    tc = nb.rising_zero(t, v)
    with pytest.raises(nb.NoiseError):                           # 10 cycles apart, 8 + 6 needed
        nb.kick_steps(tc, [60 / F0, 70 / F0], 8, 6)
    with pytest.raises(nb.NoiseError):                           # no crossings after it
        nb.kick_steps(tc, [195 / F0], 8, 6)
    with pytest.raises(nb.NoiseError):                           # none before it
        nb.kick_steps(tc, [3 / F0], 8, 6)


def test_fourier_fit_refuses_a_gap_or_too_few_kicks():
    th = np.linspace(0, math.pi, 16)                             # half the cycle only
    with pytest.raises(nb.NoiseError):
        nb.fourier_fit(th, np.cos(th))
    with pytest.raises(nb.NoiseError):
        nb.fourier_fit(np.linspace(0, 6, 6), np.ones(6))
    th = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    with pytest.raises(nb.NoiseError):
        nb.fourier_fit(th, np.r_[np.ones(15), np.nan])


def test_rising_zero_refuses_garbled_records():
    with pytest.raises(nb.NoiseError):
        nb.rising_zero([0, 1, 1, 2], [-1, 1, -1, 1])             # time does not rise
    with pytest.raises(nb.NoiseError):
        nb.rising_zero([0, 1, 2, 3], [-1, np.nan, -1, 1])
    with pytest.raises(nb.NoiseError):
        nb.rising_zero([0, 1], [-1, 1])


# ---- the pushing ----

def test_pushing_from_a_settling_period():
    p0, p_inf, tau = 1 / 2.4e9, 1 / 2.401e9, 40.0                # +1 MHz, settling in 40 cycles
    per = [p0] * 40 + list(p_inf + (p0 - p_inf) * 0.3 * np.exp(-np.arange(300) / tau))
    tc = np.cumsum(per)
    t_step = tc[39] + 0.1 * p0
    df, got_tau = nb.pushing(tc, tc[20], t_step, 20)
    assert df == pytest.approx(1e6, rel=1e-4)
    assert got_tau == pytest.approx(tau, rel=1e-3)
    with pytest.raises(nb.NoiseError):
        nb.pushing(tc, tc[20], tc[-10], 20)                      # no settling after the step


# ---- the VCO's phase noise ----

def test_white_noise_through_a_cosine_isf():
    # h = A cos theta, white S: L = (A^2 / 2) S / (2 (2 pi f)^2)
    a, s = 0.5e12, 1e-22
    th = 2 * math.pi * np.arange(16) / 16
    pw = (a * np.cos(th)) ** 2 * s
    f = np.array([1e5, 1e6, 1e7])
    got = nb.l_tank(f, pw, np.zeros((16, 3)), h_push=0.05e12)
    want = (a * a / 2) * s / (2 * (2 * math.pi * f) ** 2)
    assert got == pytest.approx(want, rel=1e-9)
    # at 1 MHz: 0.125e24 * 1e-22 / (2 * 3.948e13) = 1.583e-13, -128.0 dBc/Hz
    assert nb.db(got[1]) == pytest.approx(-128.005, abs=0.01)


def test_low_frequency_excess_is_folded_coherently_by_the_pushing():
    # alpha = 1 + cos theta over the cycle: <alpha>^2 = 1, not <alpha^2> = 1.5
    th = 2 * math.pi * np.arange(16) / 16
    e0 = 1e-20
    exc = np.outer((1 + np.cos(th)) ** 2, [e0, 4 * e0])
    f = np.array([1e6, 2e6])
    got = nb.l_tank(f, np.zeros(16), exc, h_push=0.1e12)
    want = (0.1e12) ** 2 * np.array([e0, 4 * e0]) / (2 * (2 * math.pi * f) ** 2)
    assert got == pytest.approx(want, rel=1e-9)


def test_l_tank_refuses_garbled_densities():
    with pytest.raises(nb.NoiseError):
        nb.l_tank([1e6], [-1e-22] * 4, np.zeros((4, 1)), 0.0)
    with pytest.raises(nb.NoiseError):
        nb.l_tank([1e6], [1e-22] * 4, np.zeros((3, 1)), 0.0)
    with pytest.raises(nb.NoiseError):
        nb.l_tank([1e6], [1e-22] * 4, np.full((4, 1), np.nan), 0.0)


def test_fm_noise():
    # 1 Hz^2/Hz of frequency noise at 1 MHz: L = 1 / (2 1e12), -123.0 dBc/Hz
    assert nb.db(nb.l_fm([1e6], [1.0]))[0] == pytest.approx(-123.01, abs=0.01)
    with pytest.raises(nb.NoiseError):
        nb.l_fm([1e6], [-1.0])


def test_gate_weight_of_a_linear_cv():
    # C_u = c0 + k v; v = v0 + A sin theta: C_eff = m (c0 + k v0), slope m k
    c0, k, v0, amp, m, cc = 2e-15, 1e-15, 0.4, 0.2, 50, 0.8e-12
    v = v0 + amp * np.sin(2 * math.pi * np.arange(64) / 64)
    grid = np.linspace(-1, 2, 61)
    cu, dcu = nb.cv_unit(grid, c0 + k * grid)
    got = nb.gate_weight(v, cu, dcu, m, cc)
    ceff = m * (c0 + k * v0)
    assert got == pytest.approx(m * k * (cc / (cc + ceff)) ** 2, rel=1e-3)
    sh = nb.shares({"a": 3.0, "b": -1.0})
    assert sh == pytest.approx({"a": 0.75, "b": 0.25})
    with pytest.raises(nb.NoiseError):
        nb.gate_weight(np.full(8, 0.4), cu, dcu, m, cc)          # no swing
    with pytest.raises(nb.NoiseError):
        nb.cv_unit(grid, -grid)                                  # negative capacitance


# ---- the pump's window ----

def test_pump_density_white_by_duty_excess_by_duty_squared():
    f = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    s = 1e-23 * (1 + 1e6 / f)                                    # flicker corner at 1 MHz
    got = nb.pump_density(f, s, 0.02, np.array([1e4, 1e6]))
    white = s[-1]
    assert got == pytest.approx(0.02 * white + 0.0004 * (s[[0, 2]] - white), rel=1e-9)


# ---- the loop ----

def loop_params():
    """A loop of the model's form: R1 C1 only, Icp 100 uA, Kvco 200 MHz/V, no delay."""
    return {"vdd": 1.8, "f_ref": 1e30, "t_mmd": 0.0, "r1": 8e3, "c1": 150e-12, "c2": 0.0,
            "r3": 1.0, "c3": 0.0, "cw_vcp": 0.0, "cw_vctrl": 0.0, "cvar_0v4": 0.0,
            "cvar_mid": 0.0, "cvar_1v3": 0.0, "i_up_01": 100e-6, "i_dn_01": 100e-6,
            "pump": [(0.4, 1.0, 1.0), (1.3, 1.0, 1.0)],
            "vco": {0: [(0.4, 2.3e9), (0.9, 2.4e9), (1.3, 2.48e9)]}}


def test_transfers_low_and_high_offsets():
    f = np.array([1e3, 1e9])
    hp, lp, icp, kv = nb.transfers(loop_params(), 0, 0.9, f)
    assert icp == pytest.approx(100e-6) and kv == pytest.approx(200e6)
    assert lp[0] == pytest.approx(24 ** 2, rel=1e-3)             # in band: N^2
    assert hp[0] < 1e-4 and hp[1] == pytest.approx(1, rel=1e-2)  # the VCO: high-passed
    assert lp[1] < 1e-2 * 24 ** 2


def test_pump_and_vctrl_conversions():
    # 1 pA/rtHz on 100 uA: phase 2 pi 1e-8 rad/rtHz, L = (2 pi 1e-8)^2 / 2
    assert nb.l_pump(1e-24, 100e-6) == pytest.approx((2 * math.pi * 1e-8) ** 2 / 2)
    # 10 nV/rtHz at 1 MHz through 100 MHz/V: 1 Hz/rtHz, L = 1 / (2 1e12)
    assert nb.l_vctrl(1e6, 1e-16, 1e8) == pytest.approx(0.5e-12)


# ---- rj ----

def test_rj_of_a_flat_spectrum():
    # -100 dBc/Hz over 100 kHz-50 MHz: sqrt(2 1e-10 49.9e6) / (2 pi 2.4 GHz) = 6.625 ps
    f = nb.grid()
    got = nb.rj_ps(f, np.full_like(f, 1e-10), 2.4e9)
    assert got == pytest.approx(math.sqrt(2e-10 * 49.9e6) / (2 * math.pi * 2.4e9) * 1e12, rel=1e-4)
    assert got == pytest.approx(6.625, abs=0.002)


def test_rj_of_a_one_over_f_squared_spectrum():
    # L = L0 (1 MHz / f)^2: int = L0 1e12 (1 / 1e5 - 1 / 5e7)
    f = nb.grid(per_decade=400)
    l0 = 1e-12
    got = nb.rj_ps(f, l0 * (1e6 / f) ** 2, 2.4e9)
    want = math.sqrt(2 * l0 * 1e12 * (1 / 1e5 - 1 / 5e7)) / (2 * math.pi * 2.4e9) * 1e12
    assert got == pytest.approx(want, rel=1e-4)


def test_rj_refuses_a_short_or_garbled_spectrum():
    f = np.logspace(5, 7, 50)                                    # stops at 10 MHz
    with pytest.raises(nb.NoiseError):
        nb.rj_ps(f, np.full_like(f, 1e-10), 2.4e9)
    f = nb.grid()
    with pytest.raises(nb.NoiseError):
        nb.rj_ps(f, np.r_[np.full(len(f) - 1, 1e-10), -1.0], 2.4e9)
    with pytest.raises(nb.NoiseError):
        nb.rj_ps(f, np.r_[np.full(len(f) - 1, 1e-10), np.nan], 2.4e9)


def test_loglog_interpolates_a_power_law():
    g = nb.loglog([1e5, 1e7], [1e-10, 1e-14])
    assert g(1e6) == pytest.approx(1e-12, rel=1e-9)
    with pytest.raises(nb.NoiseError):
        nb.loglog([1e7, 1e5], [1, 1])


# ---- .noise files ----

CASE = os.path.join(CASES, "noise", "three_resistors.txt")


def test_read_noise_of_three_resistors():
    # 1 k from the (AC-quiet) source, 2 k and 1 k to ground through the ammeter: each resistor's
    # Norton current 4kT/R, into the ammeter by 0.4 (R1, R2: 400 ohm at b over R3's 1 k) and
    # 0.6 (R3: 1 k over 1 k + 667 ohm)
    d = nb.read_noise(CASE, npts=2)
    assert sorted(k for k in d if k not in ("frequency", "total")) == ["r1", "r2", "r3"]
    i = lambda r: math.sqrt(4 * KT / r)
    assert d["r1"] == pytest.approx([0.4 * i(1e3)] * 2, rel=1e-4)
    assert d["r2"] == pytest.approx([0.4 * i(2e3)] * 2, rel=1e-4)
    assert d["r3"] == pytest.approx([0.6 * i(1e3)] * 2, rel=1e-4)
    g = nb.grouped(d, [("divider", r"^r[12]$"), ("load", r"^r3$")])
    assert g["divider"] == pytest.approx([(0.16 * (4 * KT / 1e3 + 4 * KT / 2e3))] * 2, rel=2e-4)
    with pytest.raises(nb.NoiseError):
        nb.grouped(d, [("divider", r"^r[12]$")])                 # r3 in no group


def test_read_noise_drops_a_devices_parts_with_dots():
    path = os.path.join(CASES, "noise", "dotted.txt")
    d = nb.read_noise(path)
    assert sorted(k for k in d if k not in ("frequency", "total")) == [
        "m.xvco.xm1.msky130_fd_pr__nfet_01v8", "r.xcoil.rp"]


@pytest.mark.parametrize("edit", ["header", "column", "negative", "text", "rows"])
def test_read_noise_refuses_garbled_files(tmp_path, edit):
    lines = open(CASE).read().splitlines()
    if edit == "header":
        lines[0] = lines[0].replace("onoise_spectrum", "onoise_other")
    elif edit == "column":
        lines[1] = " ".join(lines[1].split()[:-1])
    elif edit == "negative":
        lines[1] = lines[1].replace("1.62854861e-12", "-1.62854861e-12", 1)
    elif edit == "text":
        lines[2] = lines[2].replace("1.15155777e-12", "nan?", 1)
    p = tmp_path / "n.txt"
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(nb.NoiseError):
        nb.read_noise(str(p), npts=3 if edit == "rows" else 2)


def test_read_noise_missing_file(tmp_path):
    with pytest.raises(nb.NoiseError):
        nb.read_noise(str(tmp_path / "none.txt"))
