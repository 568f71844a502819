"""Tests of benches/parts/div.py: div's rising edges, the period checks (static segments and
p-tied sequences), the MASH 1-1 sequence model, the plans, the tank, and the judge's sums."""
import math
from concurrent.futures import Future

import numpy as np
import pytest

from parts import div
from spice import BenchError

FIN = 2.5e9
T = 1 / FIN          # 0.4 ns


# ---- div's rising edges from div.txt ----

def write_div(folder, rises, falls, vdd=1.8, edge=20e-12, tstop=None):
    """div.txt as wrdata writes it: a square wave with linear edges of `edge`, its crossings of
    vdd/2 at the given times (mid-edge)."""
    ev = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    pts = [(0.0, 0.0 if ev[0][1] == 1 else vdd)]
    for t, up in ev:
        a, b = (0.0, vdd) if up else (vdd, 0.0)
        pts += [(t - edge / 2, a), (t - edge / 4, a + (b - a) / 4), (t + edge / 2, b)]
    pts.append(((tstop or ev[-1][0] + 1e-9), pts[-1][1]))
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "div.txt", np.array(pts))


def test_rising_edges_at_half_vdd(ctx, tmp_path):
    rises = [1.0e-9, 10.6e-9, 20.2e-9]
    falls = [5.0e-9, 14.9e-9]                     # not rising: never reported
    write_div(tmp_path / "d1", rises, falls)
    e = div.rising_edges(ctx, "d1", 1.8)
    assert e == pytest.approx(rises, abs=1e-15)


def test_rising_edges_threshold_is_half_the_given_vdd(ctx, tmp_path):
    # an edge from 0 to 1.8 V over 20 ps, read against vdd = 1.2 V: the crossing of 0.6 V is
    # 10/3 ps before the one of 0.9 V
    write_div(tmp_path / "d2", [2e-9, 4e-9], [3e-9])
    e = div.rising_edges(ctx, "d2", 1.2)
    assert e[0] == pytest.approx(2e-9 - 20e-12 / 4 + (0.6 - 0.45) / (1.8 - 0.45) * 15e-12, abs=1e-16)


def test_rising_edges_missing_file_fails(ctx):
    with pytest.raises(BenchError, match="no div.txt"):
        div.rising_edges(ctx, "nothing_here", 1.8)


def test_rising_edges_short_file_fails(ctx, tmp_path):
    (tmp_path / "d3").mkdir()
    np.savetxt(tmp_path / "d3" / "div.txt", np.array([[0, 0], [1e-9, 1.8], [2e-9, 0]]))
    with pytest.raises(BenchError, match="no waveform"):
        div.rising_edges(ctx, "d3", 1.8)


def test_rising_edges_garbled_file_fails(ctx, tmp_path):
    (tmp_path / "d4").mkdir()
    (tmp_path / "d4" / "div.txt").write_text("ngspice: no such vector div\n" * 20)
    with pytest.raises((BenchError, ValueError)):
        div.rising_edges(ctx, "d4", 1.8)


# ---- static segments ----

def seg_edges(t_first, n, t_end):
    return list(np.arange(t_first, t_end + 1e-15, n * T))


def test_check_segments_clean():
    edges = seg_edges(3e-9, 20, 100e-9)             # 3, 11, ..., 99 ns: 12 edges
    wrong, checked = div.check_segments(edges, [(0.0, 100e-9, 20)], FIN)
    # the first edge (3 ns) is never counted; 11 periods from 11 to 99 ns
    assert (wrong, checked) == (0, 11)


def test_check_segments_counts_a_long_period():
    edges = seg_edges(3e-9, 20, 20e-9) + seg_edges(27.4e-9, 20, 100e-9)   # one period of 21
    assert div.check_segments(edges, [(0.0, 100e-9, 20)], FIN) == (1, 11)


def test_check_segments_tolerance_is_a_quarter_period():
    inside = seg_edges(3e-9, 20, 20e-9) + seg_edges(19e-9 + 20.2 * T, 20, 100e-9)
    outside = seg_edges(3e-9, 20, 20e-9) + seg_edges(19e-9 + 20.3 * T, 20, 100e-9)
    assert div.check_segments(inside, [(0.0, 100e-9, 20)], FIN)[0] == 0
    assert div.check_segments(outside, [(0.0, 100e-9, 20)], FIN)[0] == 1


def test_check_segments_counts_a_missing_edge_as_two_wrong_periods():
    edges = seg_edges(3e-9, 20, 100e-9)
    del edges[5]                                    # 43 ns: one 16 ns period where two were due
    assert div.check_segments(edges, [(0.0, 100e-9, 20)], FIN) == (2, 11)


def test_check_segments_with_no_edge_counts_every_due_period():
    wrong, checked = div.check_segments([2e-9], [(0.0, 2e-9, 16), (2e-9, 60e-9, 16)], FIN)
    # second segment: from 3 ns (start + MARGIN) to 60 ns, 57 ns / 6.4 ns: 8 periods due
    assert (wrong, checked) == (8, 8)


def test_check_segments_per_segment_modulus():
    # 16 in the first segment, 31 in the second; the edges of each checked against its own N
    e1 = seg_edges(2e-9, 16, 50e-9)
    e2 = seg_edges(52e-9, 31, 120e-9)
    segs = [(0.0, 50e-9, 16), (50e-9, 120e-9, 31)]
    # first segment: edges 2, 8.4, ..., 46.8 ns, the first never counted: 6 periods; second:
    # 52, 64.4, ..., 114 ns: 5 periods
    assert div.check_segments(e1 + e2, segs, FIN) == (0, 6 + 5)
    # the same edges against swapped moduli: every period wrong
    w, _ = div.check_segments(e1 + e2, [(0.0, 50e-9, 31), (50e-9, 120e-9, 16)], FIN)
    assert w >= 6 + 5


def test_check_segments_skip_first():
    edges = seg_edges(3e-9, 20, 100e-9)
    assert div.check_segments(edges, [(0.0, 100e-9, 20)], FIN, skip_first=False) == (0, 12)


# ---- the MASH 1-1 sequence model ----

def mash_rtl(frac_code, n):
    """rtl/mash11.sv's equations: s1 = acc1 + frac, s2 = acc2 + acc1,
    N = 23 + c1_d + s2[24] - c2_d; acc1, acc2, c1_d, c2_d <= s1[23:0], s2[23:0], s1[24], s2[24];
    from reset acc1 = acc2 = c2_d = 0, c1_d = 1."""
    acc1 = acc2 = c2_d = 0
    c1_d = 1
    out = []
    for _ in range(n):
        s1 = acc1 + frac_code
        s2 = acc2 + acc1
        out.append(23 + c1_d + (s2 >> 24) - c2_d)
        acc1, acc2, c1_d, c2_d = s1 & 0xFFFFFF, s2 & 0xFFFFFF, s1 >> 24, s2 >> 24
    return out


def mash_unpipelined(frac_code, n):
    """The MASH 1-1 without the pipeline (rtl/mash11.sv before it): s2 = acc2 + s1[23:0],
    N = 23 + s1[24] + s2[24] - c2_d."""
    acc1 = acc2 = c2_d = 0
    out = []
    for _ in range(n):
        s1 = acc1 + frac_code
        s2 = acc2 + (s1 & 0xFFFFFF)
        out.append(23 + (s1 >> 24) + (s2 >> 24) - c2_d)
        acc1, acc2, c2_d = s1 & 0xFFFFFF, s2 & 0xFFFFFF, s2 >> 24
    return out


def test_mash11_by_hand():
    # the pipeline's fill (24), then frac 1/2: 23, 24, 24, 23 repeating; frac 1/4: 23, 23, 24, 23,
    # 23, 24, 23, 23
    assert div.mash11(0.5, 8, 0) == [24, 23, 24, 24, 23, 23, 24, 24]
    assert div.mash11(0.25, 8, 0) == [24, 23, 23, 24, 23, 23, 24, 23]


@pytest.mark.parametrize("frac", [0.939, 0.5, 0.123456, 1 - 2 ** -24, 0.0])
def test_mash11_against_the_rtl_equations(frac):
    got = div.mash11(frac, 3000, 0)
    assert got == mash_rtl(int(round(frac * 2 ** 24)), 3000)
    assert div.mash11(frac, 100, 676) == got[676:776]        # skip drops the first ones


@pytest.mark.parametrize("frac", [0.939, 0.5, 0.123456, 1 - 2 ** -24, 0.0])
def test_mash11_is_the_unpipelined_sequence_one_cycle_later(frac):
    code = int(round(frac * 2 ** 24))
    got = div.mash11(frac, 3001, 0)
    assert got[0] == 24                                      # the fill: spread off's ratio
    assert got[1:] == mash_unpipelined(code, 3000)
    assert got[:-1] != mash_unpipelined(code, 3000) or frac == 0.0   # not without the delay


@pytest.mark.parametrize("frac", [0.939, 0.3, 0.0625, 0.999])
def test_mash11_running_sum_tracks_the_fraction(frac):
    # sum of (N - 23) over the first n ratios = 1 (the fill) + floor((n - 1) frac 2^24 / 2^24) + c2
    # of the last one (the second stage's carries telescope): never outside that floor plus 0 or 1
    f = int(round(frac * 2 ** 24))
    seq = np.array(div.mash11(frac, 5000, 0)) - 23
    assert set(seq) <= {-1, 0, 1, 2}
    s = np.cumsum(seq)
    fl = 1 + ((np.arange(0, 5000) * f) >> 24)
    assert np.all((s - fl >= 0) & (s - fl <= 1))


def test_mash11_near_one_pairs_where_the_rtl_run_found_them():
    # rtl/mash11.sv's header: at frac 2^24 - 1 the ratios are 24, 23, 25, then 24 until cycle
    # 5,794, where a 23, 25 pair comes; then pairs at 8,193, 10,034, 11,586 (Icarus, make tb-mash,
    # counted from 1)
    s = div.mash11(1 - 2 ** -24, 12000, 0)
    assert s[:4] == [24, 23, 25, 24]
    pairs = [k + 1 for k in range(3, len(s)) if s[k] == 23]
    assert pairs == [5794, 8193, 10034, 11586]
    assert all(s[k] == 25 for k in (5794, 8193, 10034, 11586))


def test_mash_seq_holds_all_four_ratios():
    assert sorted(set(div.MASH_SEQ)) == [22, 23, 24, 25]
    assert len(div.MASH_SEQ) == 18
    # the divider's MASH decks as before the pipeline: the unpipelined sequence's 676..693
    assert div.MASH_SEQ == mash_unpipelined(int(round(0.939 * 2 ** 24)), 694)[676:]


# ---- p-tied sequences ----

def tied_edges(e0, seq, extra=0):
    e = [e0 - 24 * T, e0]
    for n in seq:
        e.append(e[-1] + n * T)
    return e


def test_check_tied_clean():
    seq = [24, 23, 25, 22, 24]
    w, n, dev = div.check_tied(tied_edges(20e-9, seq), 20e-9 + 0.1 * T, seq, FIN)
    assert (w, n) == (0, 5) and dev == pytest.approx(0.0, abs=1e-15)


def test_check_tied_deviation_and_wrong_period():
    seq = [22, 23, 25, 24, 24]
    e = tied_edges(20e-9, seq)
    e[3] += 3e-12                                    # periods 2 and 3: +3 ps, -3 ps
    w, n, dev = div.check_tied(e, 20e-9, seq, FIN)
    assert (w, n) == (0, 5) and dev == pytest.approx(3e-12, rel=1e-6)
    w, _, _ = div.check_tied(e, 20e-9, list(reversed(seq)), FIN)
    assert w == 4                                    # only the middle 25 matches, reversed
    # every edge from the fourth on late by half an input period: one period wrong
    e = tied_edges(20e-9, seq)
    e[4:] = [x + 0.5 * T for x in e[4:]]
    w, _, dev = div.check_tied(e, 20e-9, seq, FIN)
    assert w == 1 and dev == pytest.approx(0.5 * T)


def test_check_tied_counts_missing_periods():
    seq = [24, 23, 25, 22, 24]
    e = tied_edges(20e-9, seq)[:-2]                  # the last two edges missing
    w, n, _ = div.check_tied(e, 20e-9, seq, FIN)
    assert (w, n) == (2, 5)


def test_check_tied_with_no_edge_near_the_start_counts_all_wrong():
    # judge() unpacks three values from check_tied: a deck whose div never came near the
    # expected first edge must count every period wrong, not crash the unpacking
    seq = [24, 23, 25]
    w, n, dev = div.check_tied([1e-9, 50e-9], 20e-9, seq, FIN)
    assert (w, n) == (3, 3) and math.isnan(dev)      # no period: no deviation measured


def test_tied_plan():
    ref = [3e-9, 12.6e-9, 22.2e-9, 31.8e-9]
    seq = [23, 25, 22]
    ch, e0, tstop = div.tied_plan(ref, 3, seq, 24, FIN, 0.4e-9)
    assert e0 == 22.2e-9
    assert ch[0] == (0.0, 24)
    assert [c[1] for c in ch[1:]] == seq
    assert [c[0] for c in ch[1:]] == pytest.approx([22.6e-9, 22.6e-9 + 23 * T, 22.6e-9 + 48 * T])
    assert tstop == pytest.approx(22.2e-9 + 70 * T + 0.3 * 24 * T)


# ---- the static plan ----

def test_static_plan_twenty_after_thirty_one():
    # the plan's own example: 20 after 31 takes 94.7 input periods instead of 92 (at 2.7 GHz,
    # where MARGIN = 1 ns is 2.7 periods)
    f = 2.7e9
    segs, ch, tstop = div.static_plan(f, [31, 20])
    assert (segs[0][1] - segs[0][0]) * f == pytest.approx((4.6 + 1.5) * 31)
    assert (segs[1][1] - segs[1][0]) * f == pytest.approx(94.7)
    assert tstop == segs[-1][1]


def test_static_plan_is_contiguous_and_leaves_min_periods():
    f = 2.3e9
    moduli = [16, 31, 20, 27]
    segs, ch, tstop = div.static_plan(f, moduli, reps=3.0)
    assert segs[0][0] == 0.0 and tstop == pytest.approx(segs[-1][1])
    for (a, b, n), (c, _, _) in zip(segs, segs[1:]):
        assert b == c
    assert ch == [(s[0], s[2]) for s in segs]
    assert [s[2] for s in segs] == moduli
    for (ts, te, n), prev in zip(segs[1:], moduli):
        # the first counted edge as late as it can come: MARGIN, then a period of the larger
        # modulus and one more input period; MIN_PER periods of n must still fit after it
        late = ts + div.MARGIN + (max(n, prev) + 1) / f
        assert te - late >= div.MIN_PER * n / f - 1e-15


# ---- p sources, tank ----

def test_bits():
    assert div.bits(23) == [1, 1, 1, 0]          # p = 0111, as margin.py drives modulus 23
    assert div.bits(16) == [0, 0, 0, 0] and div.bits(31) == [1, 1, 1, 1]
    assert div.bits(24) == [0, 0, 0, 1]
    for n in (15, 32):
        with pytest.raises(BenchError):
            div.bits(n)


def test_pwl_sources():
    lines = div.pwl_sources([(0.0, 23), (10e-9, 16), (20e-9, 31)], 1.8)
    assert lines[0] == ("Vp0 p0 vss PWL(0 0 1.000000e-10 0 1.500000e-10 1.8 "
                        "1.000000e-08 1.8 1.005000e-08 0 2.000000e-08 0 2.005000e-08 1.8)")
    assert lines[3] == "Vp3 p3 vss PWL(0 0 2.000000e-08 0 2.005000e-08 1.8)"


def test_tank_lines_resonate_at_fin_with_the_asked_drive():
    fin, tank = 2.4e9, {"cm": 0.73, "amp": 0.26, "rp": 227.0}
    lines = {l.split()[0]: l.split() for l in div.tank_lines(fin, tank) if not l.startswith("*")}
    l1, l2 = float(lines["Ltp"][3]), float(lines["Ltn"][3])
    k = float(lines["Kt"][3])
    l_diff = l1 + l2 + 2 * k * math.sqrt(l1 * l2)
    assert l_diff == pytest.approx(div.L_TANK, rel=1e-3)
    c = float(lines["Ctk"][3]) + div.C_LOADS
    assert 1 / (2 * math.pi * math.sqrt(l_diff * c)) == pytest.approx(fin, rel=1e-3)
    # 2 A / Rp across Rp (two halves in series) puts 2 A differential, A a side
    i0 = float(lines["Itk"][4])                     # sin(0 I0 fin 0 0 0)
    r = float(lines["Rtp"][3]) + float(lines["Rtn"][3])
    assert i0 * r / 2 == pytest.approx(0.26, rel=1e-4)
    assert lines["Vct"][3] == "0.7300"


def test_tank_of():
    vco = {"vco_swing_min_v": 0.26, "vco_swing_cm_v": 0.73, "vco_rp_ohm": 227.0,
           "vco_fmin_ghz": 2.2, "vco_fmax_ghz": 2.6}
    tank, fmin, ftop = div.tank_of({"vco": vco})
    assert tank == {"amp": 0.26, "cm": 0.73, "rp": 227.0}
    assert fmin == pytest.approx(2.2e9) and ftop == pytest.approx(1.05 * 2.6e9)
    with pytest.raises(BenchError, match="vco_fmax_ghz"):
        div.tank_of({"vco": {k: v for k, v in vco.items() if k != "vco_fmax_ghz"}})
    with pytest.raises(BenchError):
        div.tank_of({"vco": {**vco, "vco_rp_ohm": 0.0}})
    with pytest.raises(BenchError):
        div.tank_of({})


def test_check_swing():
    assert div.check_swing("", [0.25, 0.26, 0.265], 0.26) == (0.25, 0.265)
    with pytest.raises(BenchError):
        div.check_swing("", [0.24, 0.26], 0.26)      # under 0.93 x
    with pytest.raises(BenchError):
        div.check_swing("", [0.26, 0.27], 0.26)      # over 1.03 x


# ---- judge: the sums over the decks ----

def _done(r):
    f = Future()
    f.set_result(r)
    return f


def test_judge_sums_errors_power_and_swing(ctx, tmp_path):
    vdd = ctx.vdd
    segs, _, tstop = div.static_plan(FIN, [16, 31])
    t1 = segs[0][1]
    rises = seg_edges(2e-9, 16, t1 - 0.1e-9) + seg_edges(t1 + 0.5e-9, 31, tstop)
    rises[-3] += 0.5 * T            # one edge late by half an input period: two wrong periods
    write_div(tmp_path / "s1", rises, [x + 2e-9 for x in rises], vdd, tstop=tstop)
    seq = [24, 23, 25]
    e = tied_edges(30e-9, seq)
    write_div(tmp_path / "m1", e, [x + 2e-9 for x in e], vdd)
    items = [("static", "s1", segs, FIN, _done({"swing_p": 0.25, "swing_n": 0.26, "ivdd": -1e-3,
                                                 "ibuf": -0.5e-3})),
             ("mash", "m1", (30e-9, seq), FIN, _done({"swing_p": 0.262, "swing_n": 0.261,
                                                        "ivdd": -9.0, "ibuf": -9.0}))]
    out = div.judge(ctx, items)
    w, n = div.check_segments(div.rising_edges(ctx, "s1", vdd), segs, FIN)
    assert w == 2 and (out["static_err"], out["static_n"]) == (w, n)
    assert out["static_min_n"] == min(div.check_segments(div.rising_edges(ctx, "s1", vdd), [s], FIN)[1]
                                      for s in segs)
    assert (out["mash_err"], out["mash_n"]) == (0, 3)
    assert out["power_mw"] == pytest.approx(1e-3 * vdd * 1e3)          # static decks only
    assert out["buf_power_mw"] == pytest.approx(0.5e-3 * vdd * 1e3)
    assert out["swing"] == [0.25, 0.261]
