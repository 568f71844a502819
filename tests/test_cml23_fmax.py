"""Tests of benches/cml23_fmax_post.py: edges, periods and the highest clean frequency."""
import numpy as np
import pytest

import cml23_fmax_post as post

STEPS = 50


def wave(fin, pattern, amp=0.3, periods=post.PERIODS):
    """F = f0p - f0n sampled 50 times an input period: pattern gives, input period by input
    period, the level (+1 or -1) F settles at; each step is a smooth 20 ps edge."""
    tin = 1 / fin
    t = np.arange(periods * STEPS) * tin / STEPS
    lev = np.array([pattern[int(k) % len(pattern)] for k in t / tin], dtype=float)
    # smooth the steps with a short moving average (5 samples = a tenth of an input period)
    v = np.convolve(lev, np.ones(5) / 5, mode="same") * amp
    return t, v


def write_run(folder, fin, n, pattern):
    t, v = wave(fin, pattern)
    cols = np.column_stack([t, v / 2 + 1.6, t, -v / 2 + 1.6, t, np.zeros_like(t)])
    np.savetxt(folder / post.fname(fin, n), cols)


def test_divide_by_two_and_three_clean():
    fin = 3.0e9
    t, v = wave(fin, [1, -1])
    ok, msg = post.judge(t, v, fin, 2)
    assert ok, msg
    # 40 judged input periods hold 20 rising edges; the one on the window's start may fall just
    # before it (the smoothed edge crosses zero a little early)
    assert msg in ("19 periods of 2", "18 periods of 2")
    t, v = wave(fin, [1, -1, -1])
    ok, msg = post.judge(t, v, fin, 3)
    assert ok, msg


def test_edges_are_one_output_period_apart():
    fin = 2.5e9
    t, v = wave(fin, [1, -1, -1])
    e = post.rising_edges(t, v)
    d = np.diff(e) * fin
    assert np.allclose(d, 3.0, atol=0.05)
    # a factor of 2 in the modulus is caught both ways
    assert not post.judge(t, v, fin, 2)[0]
    t, v = wave(fin, [1, -1])
    assert not post.judge(t, v, fin, 3)[0]


def test_missed_edge_fails():
    fin = 3.0e9
    # divide by 2, but one output period of 4 input periods (an edge missed) in the window
    pattern = [1, -1] * 12 + [1, -1, -1, -1] + [1, -1] * 16
    t, v = wave(fin, pattern)
    ok, msg = post.judge(t, v, fin, 2)
    assert not ok
    # judged by the count (18 edges where 19 or 20 are due) before the period of 4
    assert "18 edges" in msg or "4.00" in msg


def test_extra_edge_fails_and_runt_is_ignored():
    fin = 3.0e9
    # divide by 3 with one extra full toggle: a period of 1 and 2 input periods
    pattern = [1, -1, -1] * 9 + [1, -1, 1, -1, -1] + [1, -1, -1] * 9
    t, v = wave(fin, pattern)
    assert not post.judge(t, v, fin, 3)[0]
    # a runt that never crosses the hysteresis counts as no edge
    t, v = wave(fin, [1, -1, -1])
    bump = (t > 40 / fin) & (t < 40.5 / fin) & (v < 0)
    v2 = v.copy()
    v2[bump] = 0.02
    assert post.judge(t, v2, fin, 3)[0]


def test_stuck_output_fails():
    fin = 3.0e9
    t = np.arange(post.PERIODS * STEPS) / fin / STEPS
    ok, msg = post.judge(t, np.full_like(t, -0.3), fin, 2)
    assert not ok and "0 edges" in msg


def test_fmax_stops_at_first_failure_either_order():
    r = {f: True for f in post.FREQS}
    r[post.FREQS[3]] = False
    assert post.fmax(r) == (post.FREQS[2], 3)
    r = {f: True for f in post.FREQS}
    r[post.FREQS[2]] = False
    r[post.FREQS[5]] = False
    assert post.fmax(r) == (post.FREQS[1], 2)
    assert post.fmax({f: True for f in post.FREQS}) == (post.FREQS[-1], len(post.FREQS))
    r = {f: True for f in post.FREQS}
    r[post.FREQS[0]] = False
    assert post.fmax(r) == (0.0, 0)
    with pytest.raises(post.PostError):
        post.fmax({post.FREQS[0]: True})


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(post.PostError):
        post.read_run(str(tmp_path / "nothing.txt"))
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 2\nx y z\n")
    with pytest.raises(post.PostError):
        post.read_run(str(bad))
    short = tmp_path / "short.txt"
    np.savetxt(short, np.zeros((200, 2)))
    with pytest.raises(post.PostError):
        post.read_run(str(short))


def test_main_on_a_folder(tmp_path, capsys):
    for f in post.FREQS:
        for n in post.MODULI:
            good = [1, -1] if n == 2 else [1, -1, -1]
            # from 3.0 GHz on, divide by 3 comes out as divide by 2
            pattern = [1, -1] if (f >= 3.0e9 and n == 3) else good
            write_run(tmp_path, f, n, pattern)
    post.main(str(tmp_path))
    out = capsys.readouterr().out
    assert "fmax_ghz = 2.800" in out
    assert "steps_passed = 4" in out
    (tmp_path / post.fname(post.FREQS[6], 2)).unlink()
    with pytest.raises(post.PostError):
        post.main(str(tmp_path))


def test_swapped_periods_fail_with_the_right_count():
    fin = 2.6e9
    # divide by 3 with one output period of 2 and the next of 4 (an edge one input period early):
    # the count is right, two periods are not
    pattern = [1, -1, -1] * 8 + [1, -1] + [1, -1, -1, -1] + [1, -1, -1] * 10
    t, v = wave(fin, pattern)
    ok, msg = post.judge(t, v, fin, 3)
    assert not ok
    assert "2.00" in msg and "4.00" in msg
