"""Pump bench measurements on known answers (R-13)

Each function of benches/parts/pump.py that turns a deck's figures into a row's figure, fed with
synthetic figures whose answer is known: tight enough to catch a factor of 2, a swapped edge or a
swapped sign; unequal values in both orders where a worst is picked; missing or garbled input raises.
"""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from spice import BenchError  # noqa: E402
from parts import pump  # noqa: E402

PS = 1e-12
FC = 1e-15


# ---- fig: a missing or garbled figure is an error ----

def test_fig_reads_a_number():
    assert pump.fig({"a": 1.5e-9}, "a") == 1.5e-9


@pytest.mark.parametrize("r", [{}, {"a": float("nan")}, {"a": float("inf")}, {"a": "1.0"}, {"a": None}])
def test_fig_missing_or_garbled_raises(r):
    with pytest.raises(BenchError):
        pump.fig(r, "a")


# ---- (a) currents and mismatch ----

def _dc(up, dn):
    r = {f"iup{k}": u * 1e-6 for k, u in enumerate(up)}
    r.update({f"idn{k}": -d * 1e-6 for k, d in enumerate(dn)})
    return r


def test_currents_mismatch_and_icp():
    up = [190, 190, 190, 190, 190, 190, 190, 200, 140, 240, 290]
    dn = [190, 186.2, 190, 190, 190, 190, 190, 180, 140, 240, 290]
    iup, idn, mism, icp = pump.currents(_dc(up, dn), 7)
    assert iup[7] == pytest.approx(200) and idn[7] == pytest.approx(180)   # dn's sign turned
    assert icp == pytest.approx(190)                                        # mean at index 7
    assert max(mism) == pytest.approx(100 * 3.8 / 188.1, rel=1e-9)         # level 1's, not a factor 2
    assert mism[0] == pytest.approx(0)


def test_currents_worst_mismatch_either_order():
    base = [190] * 11
    for k in (0, 6):
        dn = list(base)
        dn[k] = 180
        _, _, mism, _ = pump.currents(_dc(base, dn), 7)
        assert max(mism) == pytest.approx(100 * 10 / 185) and mism.index(max(mism)) == k


def test_currents_wrong_sign_raises():
    up = [190] * 11
    r = _dc(up, up)
    r["idn3"] = +190e-6          # dn current out of the pump's output: wrong sign
    with pytest.raises(BenchError):
        pump.currents(r, 7)


def test_currents_missing_raises():
    r = _dc([190] * 11, [190] * 11)
    del r["iup10"]
    with pytest.raises(BenchError):
        pump.currents(r, 7)


# ---- (b) reset overlap, delays ----

def test_reset_overlap_both_orders():
    # up 10.00-10.25 ns, dn 10.02-10.24 ns: both high from 10.02 to 10.24
    assert pump.reset_overlap(10.00e-9, 10.02e-9, 10.25e-9, 10.24e-9) == pytest.approx(220 * PS)
    assert pump.reset_overlap(10.02e-9, 10.00e-9, 10.24e-9, 10.25e-9) == pytest.approx(220 * PS)


def test_reset_overlap_none_is_negative():
    assert pump.reset_overlap(10.0e-9, 10.5e-9, 10.2e-9, 10.7e-9) == pytest.approx(-300 * PS)


def test_reset_overlap_swapped_edges_raise():
    with pytest.raises(BenchError):
        pump.reset_overlap(10.25e-9, 10.02e-9, 10.00e-9, 10.24e-9)   # up's rise and fall swapped


def test_delay_diff():
    assert pump.delay_diff(1.667e-9, 1.617e-9) == pytest.approx(50 * PS)
    assert pump.delay_diff(1.617e-9, 1.667e-9) == pytest.approx(50 * PS)
    with pytest.raises(BenchError):
        pump.delay_diff(-1.6e-9, 1.6e-9)


# ---- (c) dump hold ----

def _taps(**kw):
    # div 300 ps late (the _l cycle, ref at 0): up rises at 100 ps and falls at 630 ps, upl 60 ps
    # after each, refd at 1.6 ns; div 300 ps early (the _e cycle, ref at 10 ns): dn rises at 9.8 ns
    # and falls at 10.34 ns, dnl at 9.87 / 10.39 ns, divd at 11.3 ns
    r = dict(tu_r_l=100e-12, tu_f_l=630e-12, tul_r_l=160e-12, tul_f_l=690e-12, trd_l=1.6e-9,
             tir_l=0.0, tid_l=300e-12,
             td_r_e=9.8e-9, td_f_e=10.34e-9, tdl_r_e=9.87e-9, tdl_f_e=10.39e-9, tdd_e=11.3e-9,
             tir_e=10.0e-9, tid_e=9.7e-9)
    r.update(kw)
    return r


def test_ld_taps_delays_and_window():
    t = pump.ld_taps(_taps())
    # up: 300 ps lag + (1.6 - 0.69) ns; dn: 300 ps lead + (11.3 - 10.39) ns
    assert t["upl"] == pytest.approx((60e-12, 60e-12, 1.21e-9))
    assert t["dnl"] == pytest.approx((70e-12, 50e-12, 1.21e-9))


def test_ld_taps_window_is_each_sample_against_its_own_tap():
    # divd early: dn's window shrinks, up's does not
    t = pump.ld_taps(_taps(tdd_e=10.6e-9))
    assert t["dnl"][2] == pytest.approx(0.51e-9) and t["upl"][2] == pytest.approx(1.21e-9)


def test_ld_taps_window_takes_the_offset_as_measured():
    # div only 250 ps late at the inputs: the window is 250 ps + (refd - upl's fall)
    t = pump.ld_taps(_taps(tid_l=250e-12))
    assert t["upl"][2] == pytest.approx(1.16e-9)


def test_ld_taps_a_short_pulse_is_a_copy():
    # ss: the minimum first stage delays the tap's rise more than its fall
    t = pump.ld_taps(_taps(tul_r_l=190e-12, tul_f_l=636e-12))
    assert t["upl"] == pytest.approx((90e-12, 6e-12, 1.264e-9))


def test_ld_taps_a_tap_may_lead_its_output():
    t = pump.ld_taps(_taps(tul_r_l=80e-12, tul_f_l=610e-12))
    assert t["upl"] == pytest.approx((-20e-12, -20e-12, 1.29e-9))


@pytest.mark.parametrize("kw", [
    dict(tul_r_l=690e-12, tul_f_l=10.1e-9),   # upl inverted: it rises at up's fall
    dict(tdl_r_e=9.87e-9, tdl_f_e=9.86e-9),   # dnl falls before it rises
    dict(tdl_f_e=10.9e-9),                    # dnl falls 0.56 ns after dn
    dict(trd_l=0.68e-9),                      # refd samples before upl has fallen
    dict(tid_l=-300e-12),                     # div early in the cycle that should have it late
    dict(tid_e=10.0e-9),                      # div not early in the early cycle
    dict(tdd_e=float("nan")),                 # a failed measure
])
def test_ld_taps_refuses(kw):
    r = _taps(**kw)
    with pytest.raises(BenchError):
        pump.ld_taps(r)


def test_ld_taps_missing_raises():
    r = _taps()
    del r["tdl_r_e"]
    with pytest.raises(BenchError):
        pump.ld_taps(r)


def test_ld_meas_names_are_the_expected_figures():
    names = [l.split()[2] for l in pump.ld_meas(1.8, 65e-9, 75e-9)]
    assert sorted(names) == sorted(pump.LD_FIGS)


def test_dump_worst_both_orders():
    r = {"du0": 0.005, "dd0": 0.004, "du1": 0.003, "dd1": 0.012, "du2": 0.001, "dd2": 0.002,
         "du3": 0.007, "dd3": 0.006}
    per, worst = pump.dump_worst(r, 4)
    assert per == pytest.approx([5, 12, 2, 7]) and worst == pytest.approx(12)
    r["du1"], r["dd1"] = r["dd1"], r["du1"]
    assert pump.dump_worst(r, 4)[1] == pytest.approx(12)


def test_dump_missing_raises():
    with pytest.raises(BenchError):
        pump.dump_worst({"du0": 0.005}, 1)


# ---- (d) line fit, deviation, zero-charge offset, dead zone ----

GAIN = 190e-6        # A: charge per second of offset


def _line(xs, z=0.0, bend=None):
    return [GAIN * (x - z) + (bend(x) if bend else 0.0) for x in xs]


def test_lin_fit_exact_line():
    xs = [k * 10 * PS for k in range(-5, 6)]
    a, b = pump.lin_fit(xs, _line(xs, z=3 * PS))
    assert b == pytest.approx(GAIN) and -a / b == pytest.approx(3 * PS)


def test_lin_fit_reversed_sign_raises():
    xs = [k * 10 * PS for k in range(-5, 6)]
    with pytest.raises(BenchError):
        pump.lin_fit(xs, [-q for q in _line(xs)])


@pytest.mark.parametrize("xs,qs", [([1e-12, 2e-12], [1e-16, 2e-16]), ([1e-12] * 4, [1e-16] * 4),
                                   ([1e-12, 2e-12, 3e-12], [1e-16, 2e-16])])
def test_lin_fit_too_few_raises(xs, qs):
    with pytest.raises(BenchError):
        pump.lin_fit(xs, qs)


def test_lin_dev_pct_known_bump():
    xs = [k * 50 * PS for k in range(-10, 11)] + [600 * PS]
    # one point off the line by 1 % of Icp x 0.5 ns; the point at 600 ps is outside +/-0.5 ns
    full = GAIN * 0.5e-9
    qs = _line(xs)
    qs[5] += 0.01 * full
    qs[-1] += 0.5 * full
    a, b = GAIN, 0.0
    dev = pump.lin_dev_pct(xs, qs, 0.0, GAIN, full)
    assert dev == pytest.approx(1.0)
    with pytest.raises(BenchError):
        pump.lin_dev_pct(xs, qs, 0.0, GAIN, 0.0)


def test_zero_charge_intercept_and_span():
    xs = [k * PS for k in range(-8, 9)] + [k * PS for k in (-500, -100, 100, 500)]
    # a static offset of +4.5 ps near zero; the large offsets bend away and must not enter
    qs = _line(xs, z=4.5 * PS, bend=lambda x: (3e-15 if abs(x) > 50 * PS else 0.0))
    assert pump.zero_charge(xs, qs) == (pytest.approx(4.5 * PS, abs=1e-15), "small")
    qs = _line(xs, z=-4.5 * PS)
    assert pump.zero_charge(xs, qs) == (pytest.approx(-4.5 * PS, abs=1e-15), "small")


def test_zero_charge_dead_small_offsets_take_the_whole_line():
    xs = [k * PS for k in range(-8, 9)] + [k * PS for k in (-500, -100, 100, 500)]
    # no charge within 20 ps of zero: the small offsets are flat; the whole line crosses at zero
    qs = [0.0 if abs(x) < 20 * PS else GAIN * x for x in xs]
    z, src = pump.zero_charge(xs, qs)
    assert src == "all" and z == pytest.approx(0.0, abs=1e-16)
    assert pump.dead_zone(xs, qs, z) == pytest.approx(8 * PS)


def test_zero_charge_too_few_raises():
    with pytest.raises(BenchError):
        pump.zero_charge([0.0, 100 * PS, -100 * PS], [0.0, 1e-14, -1e-14])


def test_dead_zone_about_offset():
    z = 4.5 * PS
    xs = [k * PS for k in range(-8, 9)] + [k * PS for k in (-100, -10, 10, 100)]
    qs = _line(xs, z=z)
    assert pump.dead_zone(xs, qs, z) == 0.0
    # a dead zone: no charge within 3 ps of z (the pulses too short to turn the pump on)
    qs = [0.0 if abs(x - z) < 3 * PS else q for x, q in zip(xs, qs)]
    assert pump.dead_zone(xs, qs, z) == pytest.approx(2.5 * PS)
    # judged about z, not about 0: with no dead zone, the offsets between 0 and z read fine
    qs = _line(xs, z=z)
    assert pump.dead_zone(xs, qs, 0.0) == pytest.approx(4 * PS)


def test_dead_zone_wrong_sign_either_side():
    xs = [k * PS for k in range(-8, 9)]
    for bad in (-6, 7):
        qs = _line(xs)
        qs[xs.index(bad * PS)] *= -1
        assert pump.dead_zone(xs, qs, 0.0) == pytest.approx(abs(bad) * PS)


def test_dead_zone_swapped_sign_everywhere():
    xs = [k * PS for k in range(-8, 9)]
    assert pump.dead_zone(xs, [-q for q in _line(xs)], 0.0) == pytest.approx(8 * PS)


def test_dead_zone_garbled_raises():
    with pytest.raises(BenchError):
        pump.dead_zone([1e-12, 2e-12], [1e-16], 0.0)


def test_worst_abs_both_orders():
    assert pump.worst_abs([1.0, -3.0, 2.0]) == -3.0
    assert pump.worst_abs([2.0, -1.0, 3.0]) == 3.0
    with pytest.raises(BenchError):
        pump.worst_abs([])


def _lin_decks(z, sets, skew=0.0):
    """Figures of a level's decks: ref at 10 ns, div at the offset plus skew, charge on a line."""
    rs = []
    for offs in sets:
        r = {}
        for j, o in enumerate(offs):
            x = o * PS + skew
            r[f"xr{j}"] = 10e-9 + j * 20e-9
            r[f"xd{j}"] = r[f"xr{j}"] + x
            r[f"q{j}"] = GAIN * (x - z)
        r["vcp_end"] = 0.9
        rs.append(r)
    return rs


def test_lin_level_measured_offsets():
    sets = [s for _, s in pump.LIN_SETS]
    L = pump.lin_level(_lin_decks(-3 * PS, sets, skew=2 * PS), sets, 190.0)
    assert L["gain"] == pytest.approx(GAIN)
    assert L["zero"] == pytest.approx(-3 * PS, abs=1e-15) and L["zero_from"] == "small"
    assert L["dz"] == pytest.approx(0.0, abs=1e-18) and L["dev"] == pytest.approx(0.0, abs=1e-9)
    assert len(L["xs"]) == len(pump.OFFSETS_PS)


def test_lin_level_div_ref_swapped_raises():
    sets = [s for _, s in pump.LIN_SETS]
    rs = _lin_decks(0.0, sets)
    for r in rs:                                   # ref's and div's crossings swapped
        for j in range(len([k for k in r if k.startswith("xr")])):
            r[f"xr{j}"], r[f"xd{j}"] = r[f"xd{j}"], r[f"xr{j}"]
    with pytest.raises(BenchError):
        pump.lin_level(rs, sets, 190.0)


def test_lin_level_missing_raises():
    sets = [s for _, s in pump.LIN_SETS]
    rs = _lin_decks(0.0, sets)
    del rs[0]["q3"]
    with pytest.raises(BenchError):
        pump.lin_level(rs, sets, 190.0)


# ---- the paths: delays, edges, duty, alignment ----

def _paths(d_ref=370 * PS, d_div=360 * PS, rr=46 * PS, rd=44 * PS, fr=33 * PS, fd=34 * PS):
    t = 15e-9
    r = {"tr": t + d_ref, "td": t + d_div, "tfr": t + d_ref + 5e-9 - 20 * PS, "tfd": t + d_div + 5e-9}
    r.update({"refi_r2": t + d_ref - rr / 2, "refi_r8": t + d_ref + rr / 2,
              "div_r2": t + d_div - rd / 2, "div_r8": t + d_div + rd / 2,
              "refi_f8": t + d_ref + 5e-9 - fr / 2, "refi_f2": t + d_ref + 5e-9 + fr / 2,
              "div_f8": t + d_div + 5e-9 - fd / 2, "div_f2": t + d_div + 5e-9 + fd / 2, "irx": -4e-5})
    return r, t


def test_path_figures():
    r, t = _paths()
    f = pump.path_figures(r, t)
    assert f["refrx_delay_ps"] == pytest.approx(370) and f["div_path_delay_ps"] == pytest.approx(360)
    assert f["align"] == pytest.approx(10 * PS)             # div's source moves 10 ps later
    assert f["pfd_ref_rise_ps"] == pytest.approx(46) and f["pfd_div_rise_ps"] == pytest.approx(44)
    assert f["pfd_edge_rise_diff_ps"] == pytest.approx(2)
    assert f["pfd_edge_fall_diff_ps"] == pytest.approx(-1)
    assert f["refrx_duty_pct"] == pytest.approx(49.8)
    r, t = _paths(d_ref=360 * PS, d_div=370 * PS)
    assert pump.path_figures(r, t)["align"] == pytest.approx(-10 * PS)


def test_path_figures_swapped_edges_raise():
    r, t = _paths()
    r["refi_r2"], r["refi_r8"] = r["refi_r8"], r["refi_r2"]
    with pytest.raises(BenchError):
        pump.path_figures(r, t)


def test_path_figures_missing_raises():
    r, t = _paths()
    del r["div_f2"]
    with pytest.raises(BenchError):
        pump.path_figures(r, t)


def test_sources_align():
    v = 1.8
    offs = [0.0, 3 * PS]
    ref = pump.ref_src(v, offs)
    div = pump.div_src(v, offs, 10 * PS)
    # ref: idles at v/2 first; its rising midpoints at T_FIRST + k T_REF
    assert ref[0] == (0, v / 2)
    mids = [(a + c) / 2 for (a, b), (c, d) in zip(ref, ref[1:]) if b == 0 and d == v]
    assert mids == pytest.approx([pump.T_FIRST, pump.T_FIRST + pump.T_REF])
    # div's source falls (div rises) at the midpoint + align + offset
    falls = [(a + c) / 2 for (a, b), (c, d) in zip(div, div[1:]) if b == v and d == 0]
    assert falls == pytest.approx([pump.T_FIRST + 10 * PS, pump.T_FIRST + pump.T_REF + 13 * PS])
    assert all(b <= d for (b, _), (d, _) in zip(ref, ref[1:])) and all(b <= d for (b, _), (d, _) in zip(div, div[1:]))
