"""Loop bench measurements on signals with known answers (R-13).

Each test builds a waveform or a set of edges whose answer is known in closed form and checks the
measurement of benches/parts/loop.py against it, tight enough that a factor of two, a swapped edge
or a swapped sign fails; where a worst is picked, unequal values are tried in both orders; a
missing or garbled input must raise BenchError. Run: python3 -m pytest tests/test_loop.py
"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from parts import loop  # noqa: E402
from spice import BenchError  # noqa: E402

T = 10e-9            # reference period
PS = 1e-12
FC = 1e-15


def square(t, edges, width, rise, vdd=1.8):
    """A pulse train: linear ramps of `rise` (0-100 %) starting at each edge, high for width."""
    v = np.zeros_like(t)
    for e in edges:
        up = np.clip((t - e) / rise, 0, 1)
        down = np.clip((t - e - width) / rise, 0, 1)
        v += vdd * (up - down)
    return v


# ---- crossings ------------------------------------------------------------------------------

def test_crossings_rising_only_interpolated():
    t = np.linspace(0, 40e-9, 40001)
    edges = [3.3e-9, 13.3e-9, 23.3e-9]
    v = square(t, edges, 5e-9, 20e-12)
    x = loop.crossings(t, v, 0.9)
    # the ramp reaches vdd/2 half a rise after the edge: rising edges only, not the falling ones
    assert np.allclose(x, np.array(edges) + 10e-12, atol=0.05 * PS)


def test_crossings_falling_wave_gives_none():
    t = np.linspace(0, 1e-9, 101)
    assert len(loop.crossings(t, 1.8 - t * 1e9, 0.9)) == 0


@pytest.mark.parametrize("bad", ["nan", "short", "shape", "backwards"])
def test_crossings_garbled(bad):
    t = np.linspace(0, 1e-9, 101)
    v = np.sin(t * 1e10)
    if bad == "nan":
        v[50] = np.nan
    elif bad == "short":
        t, v = t[:1], v[:1]
    elif bad == "shape":
        v = v[:-3]
    else:
        t = t[::-1].copy()
    with pytest.raises(BenchError):
        loop.crossings(t, v, 0.0)


def test_rise_time_20_80():
    t = np.linspace(0, 40e-9, 400001)
    v = square(t, [5e-9, 15e-9, 25e-9], 4e-9, 50e-12)
    # a linear 0-100 % ramp of 50 ps crosses 20 % to 80 % in 30 ps
    assert loop.rise_time(t, v, 0.0, 1.8) == pytest.approx(30e-12, abs=0.2 * PS)
    with pytest.raises(BenchError):
        loop.rise_time(t, np.zeros_like(t), 0.0, 1.8)


# ---- phase errors and one_each ----------------------------------------------------------------

def test_edge_errors_sign_and_size():
    r = np.array([10e-9, 20e-9, 30e-9])
    dv = np.array([0.5e-9, 10.012e-9, 19.995e-9, 30.300e-9, 40.3e-9])
    pe = loop.edge_errors(r, dv)
    # div late is positive, div early negative; each ref edge pairs with its nearest div edge
    assert np.allclose(pe, [12 * PS, -5 * PS, 300 * PS], atol=1e-3 * PS)
    # swapping the roles swaps the sign
    assert np.allclose(loop.edge_errors(dv[1:4], r), [-12 * PS, 5 * PS, -300 * PS], atol=1e-3 * PS)


def test_edge_errors_too_few():
    with pytest.raises(BenchError):
        loop.edge_errors(np.array([10e-9]), np.array([10e-9]))
    with pytest.raises(BenchError):
        loop.edge_errors(np.array([]), np.array([1e-9, 2e-9]))


def test_phase_errors_from_waveforms():
    t = np.linspace(0, 50e-9, 500001)
    refs = [5e-9, 15e-9, 25e-9, 35e-9]
    divs = [5e-9 + 20 * PS, 15e-9 - 7 * PS, 25e-9 + 0 * PS, 35e-9 + 150 * PS]
    d = {"ref": square(t, refs, 5e-9, 20e-12), "div": square(t, divs, 5e-9, 40e-12)}
    r, dv, pe = loop.phase_errors(t, d, 1.8, 0, 50e-9)
    # a slower div edge reaches vdd/2 later: 10 ps more than ref's (half of 40 ps against 20 ps)
    assert np.allclose(pe, np.array([20, -7, 0, 150]) * PS + 10 * PS, atol=0.05 * PS)
    assert len(r) == 4


def test_one_each():
    r = np.array([10e-9, 20e-9, 30e-9])
    dv = np.array([10.1e-9, 20.1e-9, 30.1e-9])
    pe = loop.edge_errors(r, dv)
    assert loop.one_each(r, dv, pe, T)
    # a second div edge inside a period (a miscount) fails
    dv2 = np.sort(np.append(dv, 24e-9))
    assert not loop.one_each(r, dv2, loop.edge_errors(r, dv2), T)
    # a missing div edge fails (two ref edges share one div edge)
    dv3 = np.array([10.1e-9, 30.1e-9, 40.1e-9])
    assert not loop.one_each(r, dv3, loop.edge_errors(r, dv3), T)
    # an error of half a period or more fails
    assert not loop.one_each(r, dv, np.array([0, 5e-9, 0]), T)
    with pytest.raises(BenchError):
        loop.one_each(r, dv, pe[:2], T)


# ---- charge per cycle -------------------------------------------------------------------------

def test_charge_per_cycle_pulses():
    # pump pulses of known area near each centre: +190 uA for 100 ps, then -190 uA for 40 ps
    t = np.linspace(0, 40e-9, 400001)
    i = np.zeros_like(t)
    centres = np.array([10e-9, 20e-9, 30e-9])
    widths = [100 * PS, -40 * PS, 0.0]
    for c, w in zip(centres, widths):
        sel = (t >= c) & (t < c + abs(w))
        i[sel] = 190e-6 * np.sign(w)
    q = loop.charge_per_cycle(t, i, centres, T)
    assert np.allclose(q, [19 * FC, -7.6 * FC, 0.0], atol=0.02 * FC)


def test_charge_per_cycle_window_is_one_period():
    # a constant current: exactly I T a window, whatever the time grid
    t = np.sort(np.concatenate([np.linspace(0, 40e-9, 3001), [12.345e-9, 27.1e-9]]))
    q = loop.charge_per_cycle(t, np.full_like(t, 1e-6), [15e-9, 25e-9], T)
    assert np.allclose(q, 1e-6 * T, rtol=1e-9)


def test_charge_per_cycle_outside_fails():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(BenchError):
        loop.charge_per_cycle(t, np.zeros_like(t), [17e-9], T)
    with pytest.raises(BenchError):
        loop.charge_per_cycle(t, np.zeros_like(t), [], T)


# ---- the settled criterion --------------------------------------------------------------------

def test_settled_at_counts_consecutive():
    b = 0.2 * FC
    q = np.array([5, 3, 0.1, 0.1, 0.3, 0.1, 0.1, 0.1, -0.15, 0.1]) * FC
    # the first run of 4 within 0.2 fC starts at index 5 and ends at 8
    assert loop.settled_at(q, b, 4) == 8
    assert loop.settled_at(q, b, 5) == 9
    assert loop.settled_at(q, b, 6) is None
    # the bound holds on both signs: -0.25 breaks the run as +0.25 would
    q2 = np.array([0.1, -0.25, 0.1, 0.1]) * FC
    assert loop.settled_at(q2, b, 3) is None
    assert loop.settled_at(-q2, b, 3) is None
    assert loop.settled_at(np.abs(q2), b, 3) is None
    with pytest.raises(BenchError):
        loop.settled_at(np.array([np.nan, 0.0]), b, 1)


def test_settle_judgement():
    n = 60
    r = 10e-9 * np.arange(1, n + 1)
    pe = np.linspace(-500, 3, n) * PS
    q = np.where(np.arange(n) < 30, 2.0, 0.05) * FC
    q[44] = 0.3 * FC          # breaks the run of 30..43 (14 cycles); 45..59 is 15
    dv = r + pe
    j = loop.settle_judgement(q, pe, r, dv, T, 0.2 * FC, 20, 50.0, 100)
    assert j["settled"] == 0 and j["locked"] == 0 and j["cycles"] == 60
    assert j["window"] == slice(40, 60)
    j = loop.settle_judgement(q, pe, r, dv, T, 0.2 * FC, 14, 50.0, 100)
    assert j["settled"] == 1 and j["cycles"] == 44 and j["window"] == slice(30, 44)
    # judged over its window: the largest |error| there, not the run's
    assert j["phase_err_ps"] == pytest.approx(np.max(np.abs(pe[30:44])) / PS)
    assert j["locked"] == 0                   # errors of about 250 ps there
    assert j["last_q"] == pytest.approx(0.05 * FC)
    j = loop.settle_judgement(q, pe, r, dv, T, 0.2 * FC, 15, 50.0, 100)
    assert j["settled"] == 1 and j["cycles"] == 60


def test_settle_judgement_not_settled_fails_lock():
    n = 40
    r = 10e-9 * np.arange(1, n + 1)
    pe = np.full(n, 1 * PS)
    q = np.full(n, 0.5 * FC)
    j = loop.settle_judgement(q, pe, r, r + pe, T, 0.2 * FC, 20, 50.0, 35)
    # never within 0.2 fC: not settled, not locked, the count is the most
    assert j["settled"] == 0 and j["locked"] == 0 and j["cycles"] == 35
    assert j["window"] == slice(15, 35)
    with pytest.raises(BenchError):
        loop.settle_judgement(q[:10], pe[:10], r[:10], r[:10], T, 0.2 * FC, 20, 50.0, 35)
    with pytest.raises(BenchError):
        loop.settle_judgement(q, pe[:-1], r, r, T, 0.2 * FC, 20, 50.0, 35)


def test_settle_judgement_error_bound():
    n = 30
    r = 10e-9 * np.arange(1, n + 1)
    q = np.zeros(n)
    for worst in (60, -60):        # a worst error past the lock bound, either sign, either place
        for at in (12, 25):
            pe = np.full(n, 3 * PS)
            pe[at] = worst * PS
            j = loop.settle_judgement(q, pe, r, r + pe, T, 0.2 * FC, 20, 50.0, 100)
            assert j["cycles"] == 20 and j["window"] == slice(0, 20)
            if at < 20:
                assert j["phase_err_ps"] == pytest.approx(60) and j["locked"] == 0
            else:
                assert j["phase_err_ps"] == pytest.approx(3) and j["locked"] == 1


# ---- counts against moduli --------------------------------------------------------------------

def test_period_counts_and_moduli():
    f = 2.394e9
    tv = np.arange(1, 400) / f
    ns = [23, 25, 22, 24]
    k = np.concatenate([[10], 10 + np.cumsum(ns)])
    delay = 0.9e-9
    dl = tv[k] + delay
    counts, dly = loop.period_counts(tv, dl)
    assert list(counts) == ns
    # the delay is taken modulo whole VCO periods: the VCO edge just before each div edge
    assert dly == pytest.approx(delay - 2 / f, abs=1e-15)
    # moduli from the p lines, read mid-period
    t = np.linspace(0, tv[-1], 200001)
    p = np.zeros((4, len(t)), bool)
    for a, b, n in zip(dl[:-1], dl[1:], ns):
        sel = (t >= a + 0.5e-9) & (t < b + 0.5e-9)
        for i in range(4):
            p[i, sel] = bool(((n - 16) >> i) & 1)
    assert list(loop.moduli_mid(t, p, dl)) == ns
    # a swapped bit order reads wrong moduli
    assert list(loop.moduli_mid(t, p[::-1], dl)) != ns
    with pytest.raises(BenchError):
        loop.moduli_mid(t, p[:3], dl)
    with pytest.raises(BenchError):
        loop.period_counts(tv, dl[:1])
    with pytest.raises(BenchError):
        loop.period_counts(tv[20:], dl)      # a div edge with no VCO edge before it


# ---- sign judgement and the zero-charge error -------------------------------------------------

def test_sign_judgement():
    e = np.array([10, -20, 35, 6, -5, 12, -40, 8, 22, -17]) * PS
    g = 190e-6
    q = g * (e + 16 * PS)        # a static offset of -16 ps moves the mean charge only
    judged, right = loop.sign_judgement(e, q, 2 * PS)
    assert judged.sum() == 10 and right.sum() == 10
    # the wrong sign: every judged cycle wrong
    judged, right = loop.sign_judgement(e, -q, 2 * PS)
    assert right.sum() == 0
    # a cycle within the floor of the mean is not judged
    e2 = e.copy()
    e2[3] = 1 * PS               # the mean is then 0.6 ps: within 2 ps of it
    judged, _ = loop.sign_judgement(e2, g * e2, 2 * PS)
    assert judged.sum() == 9 and not judged[3]
    with pytest.raises(BenchError):
        loop.sign_judgement(e, q[:-1], 2 * PS)


def test_zero_charge_intercept():
    e = np.array([10, -20, 35, 0, -5, 12, -40, 8, 22, -17]) * PS
    g = 183.8e-6
    for off in (-16.0, +7.0):
        q = g * (e - off * PS)
        e0, gain = loop.zero_charge(e, q)
        assert e0 / PS == pytest.approx(off, abs=1e-6)
        assert gain == pytest.approx(g, rel=1e-9)
    # least squares: symmetric noise about the line leaves the crossing where it is
    noise = np.array([1, -1, 1, -1, 1, -1, 1, -1, 1, -1]) * 0.3 * FC
    e0, _ = loop.zero_charge(e, g * (e + 16 * PS) + noise)
    assert e0 / PS == pytest.approx(-16, abs=1.0)
    # a factor of two in the charge keeps the crossing and doubles the gain
    e0, gain = loop.zero_charge(e, 2 * g * (e + 16 * PS))
    assert e0 / PS == pytest.approx(-16, abs=1e-6) and gain == pytest.approx(2 * g)


def test_zero_charge_fails():
    e = np.array([1, 2, 3, 4]) * PS
    with pytest.raises(BenchError):        # charge against error falling: a swapped sign
        loop.zero_charge(e, -190e-6 * e)
    with pytest.raises(BenchError):
        loop.zero_charge(np.full(4, 3 * PS), np.arange(4) * FC)
    with pytest.raises(BenchError):
        loop.zero_charge(e[:2], e[:2])
    with pytest.raises(BenchError):
        loop.zero_charge(e, np.array([1, np.nan, 2, 3]) * FC)


# ---- the hold bound ---------------------------------------------------------------------------

def test_hold_bound():
    # 1.5 VCO periods at 2.394 GHz is 626.6 ps; plus 50 ps
    assert loop.hold_bound_ps(2.394e9, 50.0) == pytest.approx(1.5e12 / 2.394e9 + 50, abs=1e-6)
    assert loop.hold_bound_ps(2.394e9, 50.0) == pytest.approx(676.57, abs=0.01)
    assert loop.hold_bound_ps(2.394e9, 0.0) < loop.hold_bound_ps(2.0e9, 0.0)
    with pytest.raises(BenchError):
        loop.hold_bound_ps(0.0, 50.0)
    with pytest.raises(BenchError):
        loop.hold_bound_ps(2.4e9, -1.0)


def test_frac_load_puts_all_four_moduli_in_every_early_window():
    from parts import div
    seq = div.mash11(loop.FRAC_CYC / 2 ** 24, 40, 0, load=loop.FRAC_LOAD / 2 ** 24)
    assert seq[0] == 24                                       # the pipeline's fill
    assert all(set(seq[i:i + 10]) == {22, 23, 24, 25} for i in range(9))
    # without the load a MASH from reset at 0.94 gives no 22 for thousands of cycles
    plain = div.mash11(loop.FRAC_CYC / 2 ** 24, 3000, 0)
    assert 22 not in plain


def test_bench_hold_bound_is_the_mash_reach():
    # the bench's own figure: the MASH's reach at the ten cycles' frequency plus the lock bound
    assert loop.hold_bound_ps(loop.F_CYC, loop.HOLD_MARGIN_PS) == pytest.approx(
        1.5e12 / loop.F_CYC + loop.LOCK_BOUND_PS)
    assert loop.hold_bound_ps(loop.F_CYC, loop.HOLD_MARGIN_PS) < 1000


# ---- the settling deck's control loop ----------------------------------------------------------

def test_settle_control_text():
    lines = loop.settle_control(100e-9, T, 800, 0.2e-15, 20, "tran 1p 8u 0 1p")
    text = "\n".join(lines)
    assert "while kc < 800" in text and "if inrun >= 20" in text
    assert "let qb = 2.0000e-16" in text
    assert "integ i(v.xpll.vicp)" in text
    assert "let tn = 1.050000000000e-07" in text     # the first cycle ends half a period after
    assert lines.index("stop when time > $&tn") < lines.index("tran 1p 8u 0 1p")


# ---- the settling deck's own charges (deck_charges) ----

def _charge_log(tmp_path, lines):
    p = tmp_path / "settle.log"
    p.write_text("Circuit: * lavssc settle\n" + "\n".join(lines) + "\nsettle_stop_cycles = 3\n")
    return str(p)


def test_deck_charges_in_order(tmp_path):
    log = _charge_log(tmp_path, ["settle_cycle_q 1 5.1E-16", "qcyc = 5.1e-16",
                                 "settle_cycle_q 2 -2.5E-16", "settle_cycle_q 3 1.0E-17"])
    q = loop.deck_charges(log, 3)
    assert list(q) == pytest.approx([5.1e-16, -2.5e-16, 1.0e-17], rel=1e-12)   # signs kept


@pytest.mark.parametrize("lines,stop", [
    (["settle_cycle_q 1 5E-16", "settle_cycle_q 3 1E-17"], 2),              # a cycle missing
    (["settle_cycle_q 2 5E-16", "settle_cycle_q 1 1E-17"], 2),              # out of order
    (["settle_cycle_q 1 5E-16", "settle_cycle_q 2 1E-17"], 3),              # fewer than the stop
    (["settle_cycle_q 1 5E-16", "settle_cycle_q 2 abc"], 2),                # garbled value
    (["settle_cycle_q 1 5E-16 7", "settle_cycle_q 2 1E-17"], 2),            # extra field
])
def test_deck_charges_refuses_a_bad_log(tmp_path, lines, stop):
    with pytest.raises(BenchError):
        loop.deck_charges(_charge_log(tmp_path, lines), stop)


def test_deck_charges_missing_log(tmp_path):
    with pytest.raises(BenchError):
        loop.deck_charges(str(tmp_path / "none.log"), 1)


# ---- the ten cycles' hold about the errors' mean (hold_about_mean) ----

def _edges(pe_ps):
    r = 50e-9 + 10e-9 * np.arange(len(pe_ps))
    pe = np.array(pe_ps) * 1e-12
    return r, r + pe, pe


def test_hold_about_mean_offset_errors_held():
    # errors offset by -277 ps, every one within 412 ps of their mean (CI run 14 at ss)
    pe = [-40.7, -436.1, -415.3, -385.6, -351.6, 105.9, -689.2, -231.1, -186.7, -141.0]
    r, dv, e = _edges(pe)
    held, dev = loop.hold_about_mean(r, dv, e, 10e-9, 676.6)
    assert held == 1 and dev == pytest.approx(412.0, abs=0.2)


@pytest.mark.parametrize("sign", [1, -1])
def test_hold_about_mean_catches_a_runaway(sign):
    pe = [sign * 200.0 * k for k in range(10)]          # 0 to 1800 ps, mean 900: 900 off it
    r, dv, e = _edges(pe)
    held, dev = loop.hold_about_mean(r, dv, e, 10e-9, 676.6)
    assert held == 0 and dev == pytest.approx(900.0, abs=1e-6)


def test_hold_about_mean_refuses_too_few():
    r, dv, e = _edges([5.0])
    with pytest.raises(BenchError):
        loop.hold_about_mean(r, dv, e, 10e-9, 676.6)


# ---- the settling run's cycles (settle_cycles) ----

def _settle_wave(n, t_first=60e-9, T=10e-9, end_short=0.0):
    t = np.arange(0, t_first + (n - 0.5) * T - end_short, 2e-12)
    ph = ((t - (t_first + 3e-12)) % T) < T / 2        # div 3 ps after ref at every cycle
    ref = (((t - t_first) % T) < T / 2).astype(float) * 1.8
    div = ph.astype(float) * 1.8
    return t, {"ref": ref, "div": div, "icp": np.full(len(t), 1e-6)}


def test_settle_cycles_keeps_the_last_cycle():
    # the waveform ends a rounding short of the last window's end: its charge is nan, its error kept
    t, d = _settle_wave(30, end_short=1e-12)
    c, qt, r, dv, pe = loop.settle_cycles(t, d, 1.8, 60e-9, 10e-9, 30)
    assert len(r) == 30 and len(pe) == 30 and np.isnan(qt[-1])
    assert qt[0] == pytest.approx(1e-14, rel=1e-6)                 # 1 uA over 10 ns
    assert np.all(pe > 0) and np.allclose(pe, 3e-12, atol=1.1e-12)   # div late: positive (2 ps grid)


def test_settle_cycles_refuses_a_short_waveform():
    t, d = _settle_wave(20)
    with pytest.raises(BenchError):
        loop.settle_cycles(t, d, 1.8, 60e-9, 10e-9, 25)


# ---- the receiver's delay (ten cycles: read from their own first runs) ----------------------

def _rx_record(delay, t_stop=90e-9, td=5e-9):
    t = np.linspace(0, t_stop, 90001)
    pin = [td + k * T for k in range(9)]
    return {"time": t, "ref_pin": square(t, pin, T / 2, 20e-12),
            "ref": square(t, [e + delay for e in pin], T / 2, 60e-12)}


def test_receiver_delay_known():
    # pin edges ramp 0-100 % in 20 ps (mid-crossing 10 ps in), PFD edges in 60 ps (30 ps in):
    # the crossings lie delay + 20 ps apart
    d = _rx_record(450 * PS)
    assert loop.receiver_delay(d, 1.8, 50e-9) == pytest.approx(470 * PS, abs=0.5 * PS)
    d = _rx_record(200 * PS)
    assert loop.receiver_delay(d, 1.8, 50e-9) == pytest.approx(220 * PS, abs=0.5 * PS)


def test_receiver_delay_window():
    # only the edges inside the window count: a record whose early edges are late reads the later
    d = _rx_record(450 * PS)
    late = _rx_record(900 * PS)
    m = d["time"] < 40e-9
    d["ref"][m] = late["ref"][m]
    assert loop.receiver_delay(d, 1.8, 50e-9) == pytest.approx(470 * PS, abs=0.5 * PS)
    assert loop.receiver_delay(d, 1.8, 0.0, 40e-9) == pytest.approx(920 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("delay", [-100 * PS, 3e-9])
def test_receiver_delay_out_of_range_fails(delay):
    # ref reaching the PFD before pll's pin, or a quarter period after it, is no receiver delay
    with pytest.raises(BenchError):
        loop.receiver_delay(_rx_record(delay), 1.8, 50e-9)


def test_receiver_delay_quiet_ref_fails():
    d = _rx_record(450 * PS)
    d["ref_pin"][:] = 0.9
    with pytest.raises(BenchError):
        loop.receiver_delay(d, 1.8, 50e-9)


# ---- the two runs side by side --------------------------------------------------------------

def test_beside_order_and_error():
    import time as _t
    assert loop.beside(lambda: (_t.sleep(0.05), 1)[1], lambda: 2) == [1, 2]

    def bad():
        raise BenchError("deck failed")
    with pytest.raises(BenchError):
        loop.beside(lambda: 1, bad)


# ---- the static offset from the settled window (R-20) ----------------------------------------

def test_settled_zero_mean_less_charge_over_gain():
    g = 190e-6
    pe = np.array([6.0, 6.4, 5.8, 6.2]) * PS          # mean +6.1 ps
    q = np.array([0.15, 0.19, 0.17, 0.13]) * FC       # mean +0.16 fC: div still a little late
    # zero charge lies 0.16 fC / 190 uA = 0.842 ps below the mean error
    assert loop.settled_zero(pe, q, g) == pytest.approx(6.1 * PS - 0.16 * FC / g, abs=1e-3 * PS)
    assert loop.settled_zero(pe, q, g) * 1e12 == pytest.approx(5.258, abs=0.001)
    # swapped sign of the charge moves it the other way; a negative mean error stays negative
    assert loop.settled_zero(pe, -q, g) * 1e12 == pytest.approx(6.942, abs=0.001)
    assert loop.settled_zero(-pe, q, g) * 1e12 == pytest.approx(-6.942, abs=0.001)
    # twice the gain halves the correction (a factor of 2 in the gain is seen)
    assert loop.settled_zero(pe, q, 2 * g) * 1e12 == pytest.approx(5.679, abs=0.001)


@pytest.mark.parametrize("bad", ["short", "nan", "lengths", "gain"])
def test_settled_zero_garbled(bad):
    pe, q, g = np.array([1.0, 2.0, 3.0]) * PS, np.array([0.1, 0.1, 0.1]) * FC, 190e-6
    with pytest.raises(BenchError):
        if bad == "short":
            loop.settled_zero(pe[:1], q[:1], g)
        elif bad == "nan":
            loop.settled_zero(np.array([1.0, np.nan, 3.0]) * PS, q, g)
        elif bad == "lengths":
            loop.settled_zero(pe, q[:2], g)
        else:
            loop.settled_zero(pe, q, 0.0)


# ---- the VCO's frequency in a first run: waveform or the twin's phase (R-21) -----------------

def test_vco_frequency_from_the_tank_and_from_the_phase():
    f = 2.4e9
    t = np.linspace(0, 90e-9, 900001)
    tank = 0.3 * np.sin(2 * np.pi * f * t + 0.3)
    assert loop.vco_frequency(t, tank, 70e-9, False) == pytest.approx(f, rel=1e-5)
    # the twin: outp - outn is the phase in cycles; uneven steps change nothing
    tt = np.sort(np.concatenate([np.linspace(0, 90e-9, 301), [71.3e-9, 80.01e-9]]))
    ph = 2.3e9 * tt + 0.25
    assert loop.vco_frequency(tt, ph, 70e-9, True) == pytest.approx(2.3e9, rel=1e-9)
    # read as a phase, a waveform's sine is refused (it falls), not measured
    with pytest.raises(BenchError):
        loop.vco_frequency(t, tank, 70e-9, True)
    with pytest.raises(BenchError):
        loop.vco_frequency(t, np.zeros_like(t), 70e-9, False)
    with pytest.raises(BenchError):
        loop.vco_frequency(tt, ph, 89.5e-9, True)


# ---- recorded cycles (tests/cases/loop, written by tests/cases/loop/record.py) -----------------

CASES = os.path.join(ROOT, "tests", "cases", "loop")


def recorded(name):
    d = np.loadtxt(os.path.join(CASES, name))
    if d.ndim != 2 or d.shape[1] != 3:
        raise ValueError(f"{name}: not cycle, error, charge rows")
    return d[:, 0].astype(int), d[:, 1] * PS, d[:, 2] * FC


def test_recorded_ten_cycles_line_follows_the_mash_start():
    """R-20's failing case, on the tt cycles of b3d5aaf: the MASH's start one cycle later moves the
    ten cycles' line by 12.6 ps, and the line over the cycles within 0.5 ns or 250 ps moves too;
    so the static offset is not read from them (failure note "loop: the static offset read from
    the ten cycles' line followed the MASH's start")."""
    _, e_b, q_b = recorded("cycles_tt_base.txt")
    _, e_s, q_s = recorded("cycles_tt_shift.txt")
    assert len(e_b) == len(e_s) == 10
    assert loop.zero_charge(e_b, q_b)[0] / PS == pytest.approx(13.97, abs=0.01)   # CI run 17's figure
    assert loop.zero_charge(e_s, q_s)[0] / PS == pytest.approx(1.35, abs=0.01)
    for span in (500, 250):
        mb, ms = np.abs(e_b) <= span * PS, np.abs(e_s) <= span * PS
        assert mb.sum() >= 5 and ms.sum() >= 5
        zb, zs = loop.zero_charge(e_b[mb], q_b[mb])[0], loop.zero_charge(e_s[ms], q_s[ms])[0]
        assert abs(zb - zs) > 5 * PS


def test_recorded_settled_window_old_twins():
    """The settled figure on the tt settling run of b3d5aaf (the waveform twins): the last 20
    cycles that the deck judged settled, mean error +7.187 ps, mean charge +0.1792 fC."""
    k, e, q = recorded("settle_tt_old_twin.txt")
    assert list(k[-20:]) == list(range(449, 469))
    z = loop.settled_zero(e[-20:], q[-20:], loop.ICP_NOM)
    assert z / PS == pytest.approx(7.187 - 0.179155 / 0.190, abs=0.002)
    assert z / PS == pytest.approx(6.244, abs=0.002)


def test_recorded_settled_window_phase_twins_agree_with_the_waveform_twins():
    """The same settling run at tt with the phase-domain twins (d2e9f82): its last 20 cycles give
    +6.082 ps, within 0.2 ps of the waveform twins' +6.244 (R-21: the figure is as meaningful)."""
    k, e, q = recorded("settle_tt_new_twin.txt")
    assert list(k[-20:]) == list(range(470, 490))
    z_new = loop.settled_zero(e[-20:], q[-20:], loop.ICP_NOM)
    assert z_new / PS == pytest.approx(6.725 - 0.12224 / 0.190, abs=0.002)
    _, e_o, q_o = recorded("settle_tt_old_twin.txt")
    z_old = loop.settled_zero(e_o[-20:], q_o[-20:], loop.ICP_NOM)
    assert abs(z_new - z_old) < 0.2 * PS
