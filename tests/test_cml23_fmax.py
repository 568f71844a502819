"""Tests of benches/cml23_fmax_post.py: edges, periods, the chain's swallows and the two tops."""
import numpy as np
import pytest

import cml23_fmax_post as post

STEPS = 50
FIN = 2.5e9
VDD = 1.8


def levels(pattern, n_in):
    """Input period by input period, the level (+1 / -1) that pattern repeats."""
    return np.array([pattern[k % len(pattern)] for k in range(n_in)], dtype=float)


def smooth(per_period, amp=0.3):
    """A waveform sampled 50 times an input period from levels per input period, each step a
    smooth edge (a moving average over a tenth of an input period)."""
    v = np.repeat(per_period, STEPS)
    return np.convolve(v, np.ones(5) / 5, mode="same") * amp


def held_wave(periods=post.P_HELD, fin=FIN, two=None, three=None):
    """F of a held run: divide by 2 until 40 input periods, then by 3 (or the patterns given)."""
    lv = np.concatenate([levels(two or [1, -1], 40), levels(three or [1, -1, -1], periods - 40)])
    t = np.arange(periods * STEPS) / fin / STEPS
    return t, smooth(lv)


def chain_levels(segments, n_in, swallow_at=None):
    """cml23's F and div for the divider: each period takes the modulus of the segment in which
    it starts (p read early in the period); in a period of N input periods F runs periods of 2,
    with one of 3 (the swallow) at its end when p0 = 1; div is high for the period's first 8
    input periods. swallow_at: {period index: count of swallows} to plant faults."""
    f = np.empty(n_in)
    d = np.empty(n_in)
    k = 0
    idx = 0
    while k < n_in:
        n = next(n for s0, s1, n in segments if s0 <= k < s1) if k < segments[-1][1] else 16
        p0 = (n - 16) & 1
        sw = p0 if swallow_at is None else swallow_at.get(idx, p0)
        pat = [1, -1] * ((n - 3 * sw) // 2) + [1, -1, -1] * sw
        if len(pat) != n:
            raise ValueError("bad planted period")
        for j, lv in enumerate(pat):
            if k + j < n_in:
                f[k + j] = lv
                d[k + j] = 1.0 if j < 8 else 0.0
        k += n
        idx += 1
    return f, d


def chain_run(swallow_at=None, n_in=post.P_CHAIN):
    """A clean divider run on the deck's segments: periods start at 0, 16, .., 96, 112 (31), ..,
    205, 236 (17), .., 304, 321 (30), .., 441."""
    segs = post.SEGMENTS
    f, d = chain_levels(segs, n_in, swallow_at)
    t = np.arange(n_in * STEPS) / FIN / STEPS
    div = np.repeat(d, STEPS) * VDD
    return t, smooth(f), div, segs


def test_held_clean():
    t, v = held_wave()
    res = post.judge_held(t, v, 1 / FIN, post.P_HELD)
    assert all(ok for ok, _ in res), res
    assert res[0][1] in ("14 periods of 2", "13 periods of 2")


def test_held_lost_swallow_and_extra_edge():
    # divide by 3 asked, divide by 2 given: the swallow is lost every time
    t, v = held_wave(three=[1, -1])
    res = post.judge_held(t, v, 1 / FIN, post.P_HELD)
    assert res[0][0] and not res[1][0]
    # one extra toggle: a period of 1 and 2 input periods inside the divide-by-3 window
    three = [1, -1, -1] * 6 + [1, -1, 1, -1, -1] + [1, -1, -1] * 20
    t, v = held_wave(three=three)
    assert not post.judge_held(t, v, 1 / FIN, post.P_HELD)[1][0]
    # a missed edge in the divide-by-2 window (a period of 4)
    two = [1, -1] * 8 + [1, -1, -1, -1] + [1, -1] * 20
    t, v = held_wave(two=two)
    assert not post.judge_held(t, v, 1 / FIN, post.P_HELD)[0][0]


def test_runt_is_no_edge():
    t, v = held_wave()
    tin = 1 / FIN
    bump = (t > 60 * tin) & (t < 60.5 * tin) & (v < 0)
    v2 = v.copy()
    v2[bump] = 0.02
    assert all(ok for ok, _ in post.judge_held(t, v2, tin, post.P_HELD))


def test_stuck_output_fails():
    t = np.arange(post.P_HELD * STEPS) / FIN / STEPS
    res = post.judge_held(t, np.full_like(t, -0.3), 1 / FIN, post.P_HELD)
    assert not res[0][0] and "0 edges" in res[0][1]


def test_chain_clean():
    t, f, div, segs = chain_run()
    res = post.judge_chain(t, f, div, 1 / FIN, VDD, segments=segs)
    assert all(ok for ok, _ in res), res
    assert [m.split(":")[0] for _, m in res] == ["modulus 16", "modulus 31", "modulus 17",
                                                 "modulus 30"]


def test_chain_swallow_counted():
    # swallows where p0 = 0: modulus 30's periods made of 3 + 3 + 12 x 2 (its length kept)
    t, f, div, segs = chain_run()
    tin = 1 / FIN
    # rebuild cml23's F in the last segment with periods 3, 3 and 2 x 12 (still 30 input periods)
    n_in = post.P_CHAIN
    lv, _ = chain_levels(segs, n_in)
    k = 321
    while k + 30 <= n_in:
        lv[k:k + 30] = [1, -1, -1, 1, -1, -1] + [1, -1] * 12
        k += 30
    res = post.judge_chain(t, smooth(lv), div, tin, VDD, segments=segs)
    assert res[3][0] is False and "swallows" in res[3][1]
    assert all(ok for ok, _ in res[:3])


def test_chain_wrong_period_and_missing_div():
    t, f, div, segs = chain_run()
    tin = 1 / FIN
    # one div period of modulus 31 comes out 32: shift every div edge after 150 input periods
    d2 = div.copy()
    cut = int(150 * STEPS)
    d2[cut + STEPS:] = div[cut:-STEPS]
    res = post.judge_chain(t, f, d2, tin, VDD, segments=segs)
    assert not res[1][0]
    # div stuck low from 240 input periods: modulus 17 and 30 have no periods
    d3 = div.copy()
    d3[240 * STEPS:] = 0
    res = post.judge_chain(t, f, d3, tin, VDD, segments=segs)
    assert not res[2][0] and not res[3][0]


def test_chain_odd_f_period():
    t, f, div, segs = chain_run()
    tin = 1 / FIN
    # cml23's F misses an edge (a period of 4) inside a period of modulus 17
    fl, _ = chain_levels(segs, post.P_CHAIN)
    fl[253:257] = [1, 1, 1, -1]
    res = post.judge_chain(t, smooth(fl), div, tin, VDD, segments=segs)
    assert not res[2][0] and "F periods" in res[2][1]


def test_top_of_stops_at_first_failure():
    fs = [1, 2, 3, 4]
    assert post.top_of([True, True, False, True], fs) == (2, 2)
    assert post.top_of([False, True, True, True], fs) == (0.0, 0)
    assert post.top_of([True] * 4, fs) == (4, 4)


def write_folder(folder, held_bad_from=None, chain_bad_from=None, search_bad_from=None):
    """A run folder as the deck writes it; the *_bad_from indices make runs fail from there on."""
    vs = 0.25
    lines = [f"# vdd {VDD} smallest swing {vs}", "# run fin_hz sw periods"]
    fmin = 2.2e9
    for k in post.HELD_K:
        fin = 0.95 * fmin + k * 1e8
        for s in post.SWINGS:
            name = f"held_{k}_{s}.txt"
            bad = held_bad_from is not None and k >= held_bad_from
            t, v = held_wave(fin=fin, three=[1, -1] if bad else None)
            tank = float(s) * vs * 2 * np.sin(2 * np.pi * fin * t)
            np.savetxt(folder / name, np.column_stack([t, v, tank]))
            lines.append(f"{name} {fin:.6e} {s} {post.P_HELD}")
    for k in post.CHAIN_K:
        fin = 0.95 * fmin + k * 1e8
        for s in post.SWINGS:
            name = f"chain_{k}_{s}.txt"
            t, f, div, _ = chain_run()
            # the deck's segments hold; only the time scale follows fin
            t = t * FIN / fin
            if chain_bad_from is not None and k >= chain_bad_from:
                div = np.zeros_like(div)
            tank = float(s) * vs * 2 * np.sin(2 * np.pi * fin * t)
            np.savetxt(folder / name, np.column_stack([t, f, div, tank]))
            lines.append(f"{name} {fin:.6e} {s} {post.P_CHAIN}")
    for j, s in enumerate(post.SEARCH):
        name = f"search_{s}.txt"
        bad = search_bad_from is not None and j >= search_bad_from
        t, v = held_wave(fin=fmin, three=[1, -1] if bad else None)
        tank = float(s) * vs * 2 * np.sin(2 * np.pi * fmin * t)
        np.savetxt(folder / name, np.column_stack([t, v, tank]))
        lines.append(f"{name} {fmin:.6e} {s} {post.P_HELD}")
    (folder / "plan.txt").write_text("\n".join(lines) + "\n")


def test_main_on_a_folder(tmp_path, capsys):
    write_folder(tmp_path, held_bad_from=7, chain_bad_from=6, search_bad_from=4)
    post.main(str(tmp_path))
    out = capsys.readouterr().out
    assert "fmax_held_ghz = 2.690" in out           # 0.95 x 2.2 + 0.6 GHz, k = 6
    assert "fmax_chain_ghz = 2.390" in out          # k = 3 (k = 6 fails)
    assert "fmax_ghz = 2.390" in out
    assert "steps_held = 7" in out and "steps_chain = 2" in out
    assert "fmin_swing_levels_passed = 4" in out
    assert "fmin_swing_v = 0.1025" in out           # 0.41 x 0.25 V
    (tmp_path / "chain_6_1.txt").unlink()
    with pytest.raises(post.PostError):
        post.main(str(tmp_path))


def test_tank_off_its_swing_fails(tmp_path):
    write_folder(tmp_path)
    # the search's lowest level's tank at 0.8 of what was asked
    name = tmp_path / "search_0.30.txt"
    d = np.loadtxt(name)
    d[:, 2] *= 0.8
    np.savetxt(name, d)
    with pytest.raises(post.PostError, match="swung"):
        post.main(str(tmp_path))


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(post.PostError):
        post.read_run(str(tmp_path / "nothing.txt"), 3)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 2\nx y z\n")
    with pytest.raises(post.PostError):
        post.read_run(str(bad), 3)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.zeros((200, 2)))
    with pytest.raises(post.PostError):
        post.read_run(str(short), 3)
    with pytest.raises(post.PostError):
        post.read_plan(str(tmp_path))
