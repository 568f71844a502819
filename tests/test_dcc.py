"""Tests of benches/dcc_post.py: duty from crossings, the farther output, and broken windows."""
import os
import subprocess
import sys

import pytest

import dcc_post as dp

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "dcc")
VDD = 1.8


@pytest.fixture(autouse=True)
def ten_periods(monkeypatch):
    # the case windows hold 12 whole periods; the deck's hold 40
    monkeypatch.setattr(dp, "N_MIN", 10)


def window(name, names=dp.PRE):
    return dp.read_window(os.path.join(CASES, name), names)


def test_duty_of_known_trapezoids():
    d = dp.window_figures(window("pre_out_far.txt"), VDD, "pre")
    assert d["out"] == pytest.approx(47.00, abs=1e-6)
    assert d["outb"] == pytest.approx(52.50, abs=1e-6)
    assert d["bo"] == pytest.approx(44.00, abs=1e-6)
    # the input is a sine: linear interpolation between 12 points a period
    assert d["in"] == pytest.approx(45.00, abs=0.2)


def test_differential_duty_between_the_outputs():
    # clk_out rises at 0 and falls at 0.47 T; clk_outb rises at 0.47 T and falls at 0.995 T:
    # out - outb is above 0 from 0 (where outb's fall at -0.005 T has passed) to 0.47 T
    d = dp.window_figures(window("pre_out_far.txt"), VDD, "pre")
    assert 46.0 < d["diff"] < 48.0


def test_farther_output_both_orders():
    a = dp.window_figures(window("pre_out_far.txt"), VDD, "pre")
    assert a["row"] == pytest.approx(47.00, abs=1e-6)        # clk_out 3.0 off, clk_outb 2.5
    b = dp.window_figures(window("pre_outb_far.txt"), VDD, "pre")
    assert b["row"] == pytest.approx(47.50, abs=1e-6)        # clk_out 1.0 off, clk_outb 2.5
    assert dp.farther(47.0, 52.5) == 47.0 and dp.farther(52.5, 47.0) == 47.0
    assert dp.farther(51.0, 47.5) == 47.5 and dp.farther(47.5, 51.0) == 47.5


def test_a_swapped_edge_moves_the_duty_to_its_complement():
    # inverting the signal swaps rising and falling crossings: duty 100 - d
    w = window("pre_out_far.txt")
    d, _ = dp.duty(w["t"], VDD - w["clk_out"], VDD / 2)
    assert d == pytest.approx(53.00, abs=1e-6)


def test_period_is_the_clocks():
    w = window("pre_out_far.txt")
    _, per = dp.duty(w["t"], w["clk_out"], VDD / 2)
    assert per == pytest.approx(1 / 2.4e9, rel=1e-9)


def test_threshold_is_half_the_supply():
    # at a threshold of vdd/4 the 100 ps edges widen the high time by 50 ps: a wrong threshold shows
    w = window("pre_out_far.txt")
    d, _ = dp.duty(w["t"], w["clk_out"], VDD / 4)
    assert d == pytest.approx(47.00 + 100 * 50e-12 * 2.4e9, abs=0.5)


def test_final_window_figures(tmp_path):
    for n, names in (("dcc_pre.txt", "pre_outb_far.txt"), ("dcc_fin.txt", "fin_good.txt"),
                     ("dcc_srch.txt", "srch_good.txt")):
        with open(os.path.join(CASES, names)) as src, open(tmp_path / n, "w") as dst:
            dst.write(src.read())
    out = dp.figures(str(tmp_path), VDD)
    assert out["duty_pretrim_pct"] == pytest.approx(47.50, abs=1e-6)
    assert out["duty_trimmed_pct"] == pytest.approx(50.30, abs=1e-6)   # clk_outb 0.30 off, clk_out 0.15
    assert out["dcc_fin_out_duty_pct"] == pytest.approx(49.85, abs=1e-6)
    assert out["dcc_pre_in_duty_pct"] == pytest.approx(55.00, abs=0.2)


@pytest.mark.parametrize("name,msg", [("fin_not_done.txt", "done"), ("fin_chop.txt", "chop")])
def test_final_window_must_follow_the_search(name, msg):
    w = window(name, dp.FIN)
    with pytest.raises(dp.PostError, match=msg):
        dp.check_final(w, VDD)
    dp.check_final(window("fin_good.txt", dp.FIN), VDD)


@pytest.mark.parametrize("name,msg", [("pre_short.txt", "whole periods"),
                                      ("pre_wrong_clock.txt", "period"),
                                      ("pre_garbled.txt", "pre_garbled.txt"),
                                      ("no_such_window.txt", "missing")])
def test_broken_windows_fail(name, msg):
    with pytest.raises(dp.PostError, match=msg):
        dp.window_figures(window(name), VDD, "pre")


def test_wrong_column_count_fails():
    with pytest.raises(dp.PostError, match="columns"):
        window("pre_out_far.txt", dp.FIN)


def test_script_exits_non_zero_and_prints_nothing_on_a_missing_window(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    r = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "dcc_post.py")],
                       env=env, capture_output=True, text=True)
    assert r.returncode != 0
    assert " = " not in r.stdout
    assert "missing" in r.stderr


def srch(name):
    return dp.read_window(os.path.join(CASES, name), dp.SRCH)


def test_vc_range_over_the_chop_1_readings_alone():
    lo, hi = dp.chop1_range(srch("srch_good.txt"), VDD)
    # 0.90 V through the reading, 0.95 V for a fifth of a period in it; 0.80 before, 0.70 and a
    # dip to 0.60 after it are at chop = 0 and must not count
    assert lo == pytest.approx(0.90, abs=1e-9)
    assert hi == pytest.approx(0.95, abs=1e-9)


def test_no_chop_1_reading_fails():
    with pytest.raises(dp.PostError, match="chop is never 1"):
        dp.chop1_range(srch("srch_no_chop.txt"), VDD)


def test_least_margin_and_its_device_both_orders():
    m, (dev, least) = dp.int_margins(srch("srch_good.txt"))
    assert (dev, least) == ("xm2", pytest.approx(40.0, abs=1e-6))
    assert m["xmt"] == pytest.approx(60.0, abs=1e-6)
    assert m["xm1"] == pytest.approx(200.0, abs=1e-6) and m["xm4"] == pytest.approx(450.0, abs=1e-6)
    m, (dev, least) = dp.int_margins(srch("srch_other.txt"))
    assert (dev, least) == ("xmt", pytest.approx(40.0, abs=1e-6))
    assert m["xm2"] == pytest.approx(60.0, abs=1e-6)


def test_margins_are_in_millivolts_and_keep_their_sign():
    w = srch("srch_good.txt")
    w["m_xm3"] = w["m_xm3"] - 0.6          # 0.5 V at its least, now -0.1 V: triode
    m, (dev, least) = dp.int_margins(w)
    assert (dev, least) == ("xm3", pytest.approx(-100.0, abs=1e-6))


def test_search_window_figures_printed(tmp_path):
    for n, src in (("dcc_pre.txt", "pre_outb_far.txt"), ("dcc_fin.txt", "fin_good.txt"),
                   ("dcc_srch.txt", "srch_other.txt")):
        with open(os.path.join(CASES, src)) as a, open(tmp_path / n, "w") as b:
            b.write(a.read())
    out = dp.figures(str(tmp_path), VDD)
    assert out["dcc_vc_chop1_min_v"] == pytest.approx(0.90, abs=1e-9)
    assert out["dcc_int_margin_mv"] == pytest.approx(40.0, abs=1e-6)
    assert out["dcc_int_margin_xmt_mv"] == pytest.approx(40.0, abs=1e-6)


def test_missing_search_window_fails(tmp_path):
    for n, src in (("dcc_pre.txt", "pre_outb_far.txt"), ("dcc_fin.txt", "fin_good.txt")):
        with open(os.path.join(CASES, src)) as a, open(tmp_path / n, "w") as b:
            b.write(a.read())
    with pytest.raises(dp.PostError, match="dcc_srch.txt is missing"):
        dp.figures(str(tmp_path), VDD)


@pytest.mark.parametrize("duty_in", [45.0, 55.0])
def test_deck_second_harmonic_is_the_buf_parts(duty_in):
    # benches/dcc.sp's .param lines for the input's duty, evaluated as ngspice would, give the
    # second harmonic of benches/parts/buf.py's h2_ratio (whose own tests check the duty it gives)
    import math
    from parts import buf
    with open(os.path.join(HERE, "..", "benches", "dcc.sp")) as f:
        lines = [l for l in f if l.startswith((".param phi", ".param b_h2", ".param duty "))]
    assert len(lines) == 3
    env = {"duty_in": duty_in, "sin": math.sin, "cos": math.cos}
    for l in lines:
        name, expr = l[len(".param "):].split("=", 1)
        env[name.strip()] = eval(expr.strip().strip("{}"), env)
    assert env["b_h2"] == pytest.approx(buf.h2_ratio(duty_in), rel=1e-12)
