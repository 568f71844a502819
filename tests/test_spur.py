"""Spur bench measurements on known answers (R-13)

Each function of benches/parts/spur.py that turns a deck's output into the spur, fed with
synthetic waveforms and figures whose answer is known: tight enough to catch a factor of 2, a
swapped sign or phase; unequal values in both orders where a choice is made; missing or garbled
input raises. The last test runs the bench's measure() on stubbed decks end to end.
"""
import cmath
import math
import os

import numpy as np
import pytest

from spice import BenchError
from parts import pump, spur

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "spur")
T = 10e-9
W = 2 * math.pi / T


def _grid(t0, n=4000, periods=1.0, seed=1):
    """An uneven time grid over [t0 - 1 ns, t0 + periods T + 1 ns], as a simulator's steps."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, n)
    t = np.cumsum(steps)
    t = (t - t[0]) / (t[-1] - t[0]) * (periods * T + 2e-9) + t0 - 1e-9
    return t


# ---- harmonics: amplitude and phase of a known waveform ----

def test_harmonics_known_amplitude_and_phase():
    t0 = 3e-9
    t = _grid(t0)
    y = (0.5 + 40e-6 * np.cos(W * (t - t0) + 0.7) + 10e-6 * np.cos(2 * W * (t - t0) - 2.0)
         + 3e-6 * np.sin(3 * W * (t - t0)))
    c = spur.harmonics(t, y, t0, T, 3)
    assert abs(c[0]) == pytest.approx(40e-6, rel=1e-4)
    assert cmath.phase(c[0]) == pytest.approx(0.7, abs=1e-3)
    assert abs(c[1]) == pytest.approx(10e-6, rel=1e-3)
    assert cmath.phase(c[1]) == pytest.approx(-2.0, abs=1e-3)
    # sin = cos(x - pi/2): the sign of the phase is kept
    assert cmath.phase(c[2]) == pytest.approx(-math.pi / 2, abs=1e-3)
    assert abs(c[2]) == pytest.approx(3e-6, rel=1e-3)


def test_harmonics_dc_and_window_start():
    t0 = 1e-9
    t = _grid(t0)
    c = spur.harmonics(t, np.full(t.shape, 0.9), t0, T, 2)
    assert abs(c[0]) < 1e-9 and abs(c[1]) < 1e-9      # a level has no ripple
    # the same cosine read from a window a quarter period later turns by -pi/2
    y = 1e-3 * np.cos(W * (t - t0))
    a = spur.harmonics(t, y, t0, T, 1)[0]
    b = spur.harmonics(_grid(t0), y, t0, T, 1)[0]
    assert a == pytest.approx(b)
    t2 = _grid(t0 + T / 4)
    y2 = 1e-3 * np.cos(W * (t2 - t0))
    assert cmath.phase(spur.harmonics(t2, y2, t0 + T / 4, T, 1)[0]) == pytest.approx(
        math.pi / 2, abs=1e-3)


@pytest.mark.parametrize("bad", ["short", "nan", "length", "backwards", "few"])
def test_harmonics_bad_input_raises(bad):
    t0 = 1e-9
    t = _grid(t0)
    y = np.cos(W * (t - t0))
    if bad == "short":
        t, y = t[: len(t) // 2], y[: len(y) // 2]
    elif bad == "nan":
        y = y.copy()
        y[100] = np.nan
    elif bad == "length":
        y = y[:-1]
    elif bad == "backwards":
        t = t.copy()
        t[200], t[201] = t[201], t[200]
    elif bad == "few":
        t = np.linspace(t0 - 1e-9, t0 + T + 1e-9, 12)
        y = np.cos(W * (t - t0))
    with pytest.raises(BenchError):
        spur.harmonics(t, y, t0, T, 3)


def test_charge_of_a_pulse():
    t0 = 0.0
    t = _grid(t0, n=20000)
    i = 190e-6 * ((t > 2e-9) & (t < 2.005e-9))          # 5 ps of 190 uA: 0.95 fC
    i = i - 50e-9 * ((t > 5e-9) & (t < 6e-9))            # less 50 nA for 1 ns: 0.05 fC
    assert spur.charge(t, i, t0, T) == pytest.approx(0.90e-15, rel=0.05)
    with pytest.raises(BenchError):
        spur.charge(t[t < 5e-9], i[t < 5e-9], t0, T)


# ---- the spur formula ----

def test_spur_formula_known_case():
    # Kvco 100 MHz/V, 20 uV at 100 MHz: beta = 2e-5, sideband beta / 2 = 1e-5: -100 dBc
    assert spur.spur_dbc(100e6, 20e-6) == pytest.approx(-100.0, abs=1e-9)
    assert spur.spur_dbc(100e6, 40e-6) == pytest.approx(-93.979, abs=1e-3)   # twice: +6 dB
    assert spur.spur_dbc(100e6, 20e-6, n=2) == pytest.approx(-106.021, abs=1e-3)
    assert spur.vm_for_dbc(100e6, -100.0) == pytest.approx(20e-6)


def test_spur_formula_against_bessel():
    # the sideband of narrowband FM is J1(beta); at beta = 0.02 the formula is within 0.001 dB
    beta = 0.02
    j1 = sum((-1) ** m / (math.factorial(m) * math.factorial(m + 1)) * (beta / 2) ** (2 * m + 1)
             for m in range(10))
    vm = beta * 100e6 / 90e6
    assert spur.spur_dbc(90e6, vm) == pytest.approx(20 * math.log10(j1), abs=1e-3)


@pytest.mark.parametrize("k,vm", [(0, 1e-6), (-1e8, 1e-6), (1e8, 0.0), (1e8, float("nan")),
                                  (float("inf"), 1e-6), (1e8, 1.0)])
def test_spur_formula_bad_input_raises(k, vm):
    with pytest.raises(BenchError):
        spur.spur_dbc(k, vm)


# ---- the lock condition: interpolation to zero charge ----

def test_to_zero_charge():
    assert spur.to_zero_charge(-1e-15, 0.0, 1e-15, 10e-12) == pytest.approx(5e-12)
    assert spur.to_zero_charge(1e-15, 10e-12, -3e-15, -10e-12) == pytest.approx(5e-12)
    assert spur.to_zero_charge(-1e-15, 1 + 2j, 3e-15, 5 - 2j) == pytest.approx(2 + 1j)
    with pytest.raises(BenchError):
        spur.to_zero_charge(1e-15, 0.0, 1e-15, 1.0)
    with pytest.raises(BenchError):
        spur.to_zero_charge(float("nan"), 0.0, 1e-15, 1.0)


def test_lock_estimates_remove_the_charge_term():
    # harmonics linear in the cycle's charge: h = h0 + s q; the estimate is h0 whatever q is
    h0, s = [2e-9 + 1e-9j, -1e-9j], [2e8 * cmath.exp(-0.3j), 1.9e8]
    qs = [(0, -1.2e-15), (1, 0.7e-15), (0, -1.3e-15), (1, 0.6e-15)]
    cyc = [{"k": k, "q": q, "h": [a + b * q for a, b in zip(h0, s)], "x": (k * 10 - 0.5) * 1e-12
            + q / 190e-6} for k, q in qs]
    est = spur.lock_estimates(cyc)
    assert len(est) == 3
    for e in est:
        assert e["h"][0] == pytest.approx(h0[0], abs=1e-15)
        assert e["h"][1] == pytest.approx(h0[1], abs=1e-15)
    with pytest.raises(BenchError):
        spur.lock_estimates([cyc[0], cyc[2]])


# ---- steady state, by count ----

def test_settled_repeating_passes():
    e = [1e-6 * cmath.exp(0.1j), 1.02e-6 * cmath.exp(0.11j), 0.99e-6 * cmath.exp(0.1j)]
    spread, bound, ok = spur.settled(e, 1e-9)
    assert ok and bound == pytest.approx(0.1 * abs(sum(e) / 3))


def test_settled_ramp_fails():
    # a ripple that grows by 10 % a cycle never repeats: not settled, whichever way it ramps
    e = [1e-6 * (1 + 0.1 * k) for k in range(3)]
    assert not spur.settled(e, 1e-9)[2]
    assert not spur.settled(e[::-1], 1e-9)[2]
    # a phase that keeps turning fails as well
    e = [1e-6 * cmath.exp(0.2j * k) for k in range(3)]
    assert not spur.settled(e, 1e-9)[2]


def test_settled_floor_and_count():
    e = [1e-9, 3e-9, 2e-9]                 # far under the floor's ripple: settled enough
    assert spur.settled(e, 5e-9)[2]
    assert not spur.settled(e, 1e-9)[2]
    with pytest.raises(BenchError):
        spur.settled(e[:2], 1e-9)


def test_cycle_plan():
    plan, measured = spur.cycle_plan()
    assert plan == [0, 0, 0, 0, 0, 1, 1, 0, 0, 1, 1]
    assert measured == [(4, 0), (6, 1), (8, 0), (10, 1)]


# ---- the locked band and Kvco ----

def test_choose_band_brackets_the_target():
    step, c = spur.choose_band({2: 2.4449e9, 5: 2.3564e9})
    assert step == pytest.approx(29.5e6, rel=1e-3)
    assert [b for b, _ in c] == [3, 4]
    assert c[0][1] == pytest.approx(0.85 + (2.4e9 - 2.4154e9) / 100e6, abs=1e-3)
    assert c[1][1] == pytest.approx(0.85 + (2.4e9 - 2.3859e9) / 100e6, abs=1e-3)
    # the same two bands given in the other order
    assert spur.choose_band({5: 2.3564e9, 2: 2.4449e9})[1] == c


def test_choose_band_at_the_ends_and_bad():
    _, c = spur.choose_band({2: 2.30e9, 5: 2.21e9})      # every band below: the top two
    assert [b for b, _ in c] == [0, 1] and c[0][1] == 1.25
    _, c = spur.choose_band({2: 2.60e9, 5: 2.51e9})      # every band above: the bottom two
    assert [b for b, _ in c] == [6, 7] and c[1][1] == 0.45
    with pytest.raises(BenchError):
        spur.choose_band({2: 2.30e9, 5: 2.40e9})          # band 5 above band 2
    with pytest.raises(BenchError):
        spur.choose_band({2: 0.0, 5: 2.40e9})             # no oscillation


def test_lock_point():
    k, v = spur.lock_point([0.646, 0.746], [2.38681e9, 2.39599e9])
    assert k == pytest.approx(91.8e6, rel=1e-4)
    assert v == pytest.approx(0.646 + (2.4e9 - 2.38681e9) / 91.8e6, abs=1e-4)
    with pytest.raises(BenchError):
        spur.lock_point([0.646, 0.746], [2.39599e9, 2.38681e9])   # falling
    with pytest.raises(BenchError):
        spur.lock_point([0.2, 0.3], [2.30e9, 2.31e9])             # 2.4 GHz far beyond


# ---- the waveform file ----

def test_read_wave_good():
    t, (i, v) = spur.read_wave(os.path.join(CASES, "good.dat"), ["i(vm)", "v(vctrl)"])
    assert t[1] == pytest.approx(1e-11) and i[2] == pytest.approx(1.3e-9) and v[0] == 0.79


@pytest.mark.parametrize("name", ["garbled", "nan", "wrong_columns", "no_header", "short",
                                  "empty", "missing"])
def test_read_wave_bad_raises(name):
    with pytest.raises(BenchError):
        spur.read_wave(os.path.join(CASES, f"{name}.dat"), ["i(vm)", "v(vctrl)"])


# ---- the whole part on stubbed decks ----

def test_measure_end_to_end(ctx, monkeypatch):
    """Decks replaced by known answers: two search bands, two Kvco decks, the paths, the filter's
    transfer, and a pump current made of a lock ripple a(t) (1 nA fundamental) plus the cycle's
    net charge as a narrow pulse at the edge. The bench must take band 3 (its vctrl nearer
    0.85 V), its Kvco, and give 20 log10(Kvco |Z1| 1 nA / 2 f_ref)."""
    a1, ph = 1e-9, 0.4
    z1 = 150 * cmath.exp(-2.3j)
    kv = {3: (2.38681e9, 2.39599e9), 4: (2.38644e9, 2.39681e9)}
    plan, measured = spur.cycle_plan()
    qs = {0: -1.2e-15, 1: 0.7e-15}

    def answer(job):
        name = job[0]
        if name.startswith("spur_search_b"):
            return {"fs": {2: 2.4449e9, 5: 2.3564e9}[int(name[-1])]}
        if name.startswith("spur_kvco_b"):
            b = int(name[-1])
            return {f"f_b{b}_0": kv[b][0], f"f_b{b}_1": kv[b][1]}
        if name == "spur_ac":
            r = {"vop_err": 0.0}
            for n in range(1, spur.N_HARM + 1):
                z = z1 / n
                r[f"zr{n}"], r[f"zi{n}"] = z.real, z.imag
            return r
        if name == "spur_lock":
            r = {}
            for j, (c, k) in enumerate(measured):
                te = pump.T_FIRST + c * spur.T_REF
                r[f"xr{j}"], r[f"xd{j}"] = te, te + spur.OFFSETS_PS[k] * 1e-12
            return r
        raise AssertionError(name)

    def paths(job):
        assert job[0] == "spur_align" and "Ven en 0 0" in job[1]     # the PFD held reset
        t1 = pump.T_FIRST + pump.T_REF
        return {"tr": t1 + 450e-12, "td": t1 + 440e-12}

    class Done:
        def __init__(self, v):
            self.v = v

        def result(self):
            return self.v

    monkeypatch.setattr(spur, "run_many", lambda c, jobs: [answer(j) for j in jobs])
    monkeypatch.setattr(spur, "submit", lambda c, job, prio=None: Done(paths(job)))
    # the pump current: the ripple plus each cycle's charge as a 20 ps pulse 1 ns into the window
    t = np.linspace(0, pump.T_FIRST + len(plan) * spur.T_REF, 400001)
    i = np.zeros_like(t)
    for c, k in enumerate(plan):
        t0 = pump.T_FIRST + c * spur.T_REF - spur.T_WIN_PRE
        m = (t >= t0) & (t < t0 + spur.T_REF)
        i[m] += a1 * np.cos(W * (t[m] - t0) + ph)
        i[m] += qs[k] / 20e-12 * ((t[m] > t0 + 1e-9) & (t[m] <= t0 + 1.02e-9))
    os.makedirs(os.path.join(ctx.dir, "spur_lock"))
    with open(os.path.join(ctx.dir, "spur_lock", "spur_wave.dat"), "w") as f:
        f.write(" time i(vm) v(vctrl)\n")
        for a, b in zip(t, i):
            f.write(f"{a:.9e} {b:.9e} 0.79\n")
    out = spur.measure(ctx, {})
    k3 = (kv[3][1] - kv[3][0]) / 0.1
    assert out["spur_band"] == 3
    assert out["spur_kvco_mhz_v"] == pytest.approx(k3 / 1e6)
    want = 20 * math.log10(k3 * abs(z1) * a1 / (2 * 100e6))
    assert out["ref_spur_dbc"] == pytest.approx(want, abs=0.05)


def test_alignment_and_the_same_netlist(ctx):
    t1 = pump.T_FIRST + pump.T_REF
    assert spur.alignment({"tr": t1 + 450e-12, "td": t1 + 470e-12}) == pytest.approx(-20e-12)
    with pytest.raises(BenchError):
        spur.alignment({"tr": t1 - 10e-12, "td": t1 + 470e-12})
    with pytest.raises(BenchError):
        spur.alignment({"tr": t1 + 450e-12})
    # the aligning deck is the lock deck's netlist: the same device lines in the same order
    def devices(body):
        net = body.split(".control")[0]
        return [l.split()[0] for l in net.splitlines() if l and l[0] in "XxCcRrLlMm"]
    a = spur.align_deck(ctx, 2)[1]
    b = spur.spur_deck(ctx, 0.0, 0.79, 3)[1]
    assert devices(a) == devices(b) and len(devices(a)) > 20
