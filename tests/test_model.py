"""Tests of benches/parts/model.py's measurements: crossings, the divider chain's delay, the
window after lock, the smoothed frequency, the spread's rate and the spectrum's peak in a 1 MHz
resolution bandwidth, on signals with known answers. (The parameter decks and the model's runs
are not run here.)"""
import math

import numpy as np
import pytest

from parts import model
from spice import BenchError

T_REF = model.T_REF


# ---- crossings ----

def test_crossings_of_a_triangle():
    t = np.arange(0, 41) * 0.1e-9                            # 0 .. 4 ns
    y = np.interp(t, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0, 1, 0, 1, 0])
    assert model.crossings(t, y, 0.25, True) == pytest.approx([0.25e-9, 2.25e-9], abs=1e-18)
    assert model.crossings(t, y, 0.25, False) == pytest.approx([1.75e-9, 3.75e-9], abs=1e-18)
    assert model.crossings(t, y, 0.25) == pytest.approx([0.25e-9, 1.75e-9, 2.25e-9, 3.75e-9],
                                                        abs=1e-18)


def test_crossings_interpolate_between_points():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([-1.0, 3.0, -5.0])
    assert model.crossings(t, y, 0.0, True) == pytest.approx([0.25])
    assert model.crossings(t, y, 0.0, False) == pytest.approx([1.375])


def test_crossings_of_a_sampled_sine():
    f = 2.4e9
    t = np.arange(0, 4001) * 1e-12
    y = np.sin(2 * np.pi * f * t + 0.3)
    up = model.crossings(t, y, 0.0, True)
    want = (np.arange(1, 10) - 0.3 / (2 * np.pi)) / f
    assert up == pytest.approx(want[want < 4e-9], abs=2e-15)


# ---- the divider chain's delay ----

# the tank to f0 takes more than half an input period, so that a falling crossing of the tank
# lies between the rising one that makes f0's edge and that edge
DELAYS = {"f0": 250e-12, "c1": 70e-12, "c2": 90e-12, "c3": 60e-12, "f3": 80e-12, "div": 100e-12}
FIN = 2.4e9


def square(t, events, lo, hi, edge=20e-12):
    """A wave toggling at each time in events (first toggle up), linear edges centred on them."""
    xs, ys = [t[0]], [lo]
    level = lo
    for e in events:
        nxt = hi if level == lo else lo
        xs += [e - edge / 2, e + edge / 2]
        ys += [level, nxt]
        level = nxt
    xs.append(t[-1])
    ys.append(level)
    return np.interp(t, xs, ys)


def write_chain(folder, vdd=1.8, tstop=10e-9, last_div_shift=0.0):
    """chain.txt as the model part's deck writes it: every stage toggles a fixed delay after each
    crossing of its input (the tank's rising zero crossings drive f0), so that the tank-to-div
    delay is the sum of DELAYS, 650 ps, more than one input period (417 ps)."""
    t = np.arange(0, tstop, 1e-12)
    tank = np.sin(2 * np.pi * FIN * t - 1.0)
    rise = (np.arange(0, 40) + 1.0 / (2 * np.pi)) / FIN
    ev = rise[rise < tstop - 1e-9] + DELAYS["f0"]
    cols = [tank, square(t, ev, -0.3, 0.3)]
    for name in ("c1", "c2", "c3", "f3", "div"):
        ev = ev + DELAYS[name]
        if name == "div" and last_div_shift:
            up = ev[0::2]
            ev = ev.copy()
            ev[2 * (len(up) - 1)] += last_div_shift
        cols.append(square(t, ev, 0.0, vdd))
    d = folder / "model_div"
    d.mkdir(parents=True, exist_ok=True)
    np.savetxt(d / "chain.txt", np.column_stack([t] + cols))


def test_mmd_delay_traces_the_chain_back(ctx, tmp_path):
    write_chain(tmp_path)
    assert model.mmd_delay(ctx, FIN) == pytest.approx(sum(DELAYS.values()), abs=0.05e-12)


def test_mmd_delay_refuses_edges_that_disagree(ctx, tmp_path):
    write_chain(tmp_path, last_div_shift=0.2 / FIN)
    with pytest.raises(BenchError, match="differs"):
        model.mmd_delay(ctx, FIN)


def test_mmd_delay_without_its_file_fails(ctx):
    with pytest.raises(BenchError, match="no chain.txt"):
        model.mmd_delay(ctx, FIN)


def test_mmd_delay_with_too_few_columns_fails(ctx, tmp_path):
    d = tmp_path / "model_div"
    d.mkdir()
    np.savetxt(d / "chain.txt", np.zeros((500, 7)))
    with pytest.raises(BenchError, match="no waveforms"):
        model.mmd_delay(ctx, FIN)


# ---- the window after lock ----

def trace(n, f=lambda t: 2.4e9 + 0 * t, k_first=0):
    """Model trace rows (k, t, cycles, vctrl, ...): ref edge k at k T_REF, cycles the VCO's
    cycles (the integral of f, by the trapezoid: exact for f piecewise linear between edges)."""
    k = np.arange(k_first, k_first + n)
    t = k * T_REF
    fv = f(t)
    cyc = np.concatenate([[0.0], np.cumsum((fv[1:] + fv[:-1]) / 2 * T_REF)])
    d = np.zeros((n, 10))
    d[:, 0], d[:, 1], d[:, 2], d[:, 3] = k, t, cyc, 0.9
    return d


def test_window_takes_two_periods_from_skip_after_lock():
    d = trace(9000)
    figs = {"reset_k": 100, "lock_cycles": 1135}
    w = model.window(figs, d, "spread_on")
    assert len(w) == model.TWO_PERIODS + 1
    assert w[0, 0] == 100 + 1135 + model.SKIP and w[-1, 0] == 100 + 1135 + model.SKIP + model.TWO_PERIODS


def test_window_short_trace_fails():
    with pytest.raises(BenchError, match="reference edges after lock"):
        model.window({"reset_k": 100, "lock_cycles": 1135}, trace(7000), "spread_on")


# ---- smoothed frequency ----

def test_smoothed_f_constant():
    f, t = model.smoothed_f(trace(500))
    assert f == pytest.approx(2.4e9, rel=1e-12)
    assert len(f) == len(t) == 499 - model.SMOOTH + 1


def test_smoothed_f_of_a_ramp_is_the_ramp_at_its_time():
    slope = 1e6 / 1e-6                                  # 1 MHz a microsecond
    d = trace(2000, lambda t: 2.39e9 + slope * t)
    f, t = model.smoothed_f(d)
    assert f == pytest.approx(2.39e9 + slope * t, rel=1e-12)


# ---- the spread's rate ----

def triangle(t, period, lo, hi, phase=0.0):
    """A triangle from lo to hi and back, starting at lo when phase is 0 (phase in periods)."""
    ph = (t / period + phase) % 1.0
    return lo + (hi - lo) * np.where(ph < 0.5, 2 * ph, 2 - 2 * ph)


PHASES = (0.0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875)


@pytest.mark.parametrize("phase", PHASES)
def test_ssc_rate_of_the_nominal_triangle(phase):
    # 31.25 kHz (3,200 reference cycles), the window's own two periods, starting anywhere in the
    # triangle; 20 kHz rms of noise (fixed seed) on the smoothed frequency, which the hysteresis
    # keeps from adding crossings; 0.25 % is a sixth of the row's 31.0 - 31.5 kHz window
    t = np.arange(0, model.TWO_PERIODS) * T_REF
    f = triangle(t, 32e-6, 2.388e9, 2.400e9, phase)
    noise = np.random.default_rng(1).normal(0, 20e3, len(t))
    rate, n = model.ssc_rate(t, f + noise)
    assert rate == pytest.approx(31.25e3, rel=0.0025)
    assert n >= 3


def test_ssc_rate_off_the_window_rate():
    t = np.arange(0, model.TWO_PERIODS) * T_REF
    bad = []
    for rate in (30.5e3, 31.7e3):
        for phase in PHASES:
            got, _ = model.ssc_rate(t, triangle(t, 1 / rate, 2.388e9, 2.400e9, phase))
            if abs(got / rate - 1) > 0.001:
                bad.append(f"{rate / 1e3:g} kHz at phase {phase}: {got / 1e3:.4f} kHz")
    assert not bad, "; ".join(bad)


def test_ssc_rate_without_a_triangle_fails():
    t = np.arange(0, 6400) * T_REF
    with pytest.raises(BenchError, match="no triangle"):
        model.ssc_rate(t, np.full(len(t), 2.4e9))
    with pytest.raises(BenchError, match="no triangle"):
        model.ssc_rate(t, 2.394e9 + 6e6 * np.sign(t - 40e-6))      # one step: one crossing


# ---- the spectrum's peak in a 1 MHz resolution bandwidth ----

@pytest.mark.parametrize("df", [1.0e6, -3.0e6])
def test_rbw_peak_of_a_tone(df):
    w = trace(model.TWO_PERIODS + 1, lambda t: 2.4e9 + df + 0 * t)
    peak, centre, fr, pw = model.rbw_peak(w, 2.4e9)
    assert np.sum(pw) == pytest.approx(1.0, rel=1e-9)          # the whole power is 1
    assert centre == pytest.approx(df, abs=1.0)
    assert peak == pytest.approx(1.0, abs=2e-3)


def test_rbw_peak_of_a_triangular_spread():
    # 12 MHz of triangular spread, two periods, the window centred on a crossing of the middle
    # (so that the Hanning window weighs the upper and lower halves alike): the power lies evenly
    # over 12 MHz, and a Gaussian filter of 1 MHz full width at half power sees
    # sigma sqrt(2 pi) / 12 MHz of it (1.0645 / 12, -10.52 dB). (Started at the bottom of the
    # triangle, the window weighs the lower half more, and the peak reads 1.17 dB higher there.)
    w = trace(model.TWO_PERIODS + 1, lambda t: triangle(t, 32e-6, 2.388e9, 2.400e9, 0.25))
    peak, centre, fr, pw = model.rbw_peak(w, 2.4e9)
    sigma = 1e6 / (2 * math.sqrt(2 * math.log(2)))
    want = sigma * math.sqrt(2 * math.pi) / 12e6
    assert 10 * math.log10(peak / want) == pytest.approx(0.0, abs=0.1)
    assert -12e6 < centre < 0
    assert np.sum(pw) == pytest.approx(1.0, rel=1e-9)


def test_rbw_peak_drop_of_the_spread():
    # the figure ssc_peak_drop_db: a tone's peak over the spread's, 10.52 dB for 12 MHz
    on = trace(model.TWO_PERIODS + 1, lambda t: triangle(t, 32e-6, 2.388e9, 2.400e9, 0.25))
    off = trace(model.TWO_PERIODS + 1, lambda t: 2.4e9 + 0 * t)
    drop = 10 * math.log10(model.rbw_peak(off, 2.4e9)[0] / model.rbw_peak(on, 2.4e9)[0])
    assert drop == pytest.approx(10 * math.log10(12e6 / (1e6 * 1.0645)), abs=0.1)


# ---- parameter-file helpers ----

@pytest.mark.parametrize("s,v", [("50f", 50e-15), ("1.5p", 1.5e-12), ("2", 2.0), ("3n", 3e-9),
                                 ("4u", 4e-6), ("7m", 7e-3), ("1e-13", 1e-13)])
def test_value(s, v):
    assert model._value(s, "here") == pytest.approx(v)


@pytest.mark.parametrize("s", ["50fF", "1k", "abc", "10meg"])
def test_value_refuses_what_it_cannot_read(s):
    with pytest.raises(BenchError):
        model._value(s, "here")


def test_wire_loads_of_pll_spice(ctx):
    assert model.wire_loads(ctx) == (pytest.approx(50e-15), pytest.approx(20e-15))


def test_need():
    assert model.need({"vco": {"a": 1}}, "vco", ("a",)) == {"a": 1}
    with pytest.raises(BenchError, match="has not run"):
        model.need({}, "cal", ("cal_rout_ohm",))
    with pytest.raises(BenchError, match="gave no b"):
        model.need({"vco": {"a": 1}}, "vco", ("a", "b"))
