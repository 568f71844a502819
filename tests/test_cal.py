"""Tests of benches/parts/cal.py: the vcp offsets in cal and the forcing impedance, with the
decks stood in for."""
import pytest

from conftest import stub_runs
from parts import cal
from spice import BenchError


def run(monkeypatch, ctx, en0, en1, rout):
    figs = {"cal_en0": dict(zip(("vmax", "vmin"), en0)), "cal_en1": dict(zip(("vmax", "vmin"), en1)),
            "cal_rout": dict(zip(("vpre", "vend"), rout))}
    seen = stub_runs(monkeypatch, cal, lambda job: figs[job[0]])
    return cal.measure(ctx, {}), seen


@pytest.mark.parametrize("en0,want", [((0.903, 0.893), 7.0), ((0.907, 0.897), 7.0),
                                      ((0.9, 0.9), 0.0), ((0.95, 0.92), 50.0)])
def test_offset_is_the_largest_distance_from_half_vdd(monkeypatch, ctx, en0, want):
    out, _ = run(monkeypatch, ctx, en0, (0.9, 0.9), (0.9, 0.901))
    assert out["cal_vcp_offset_mv"] == pytest.approx(want)
    assert out["cal_vcp_offset_en1_mv"] == pytest.approx(0.0)


def test_offsets_keep_their_decks(monkeypatch, ctx):
    out, _ = run(monkeypatch, ctx, (0.902, 0.9), (0.93, 0.9), (0.9, 0.901))
    assert out["cal_vcp_offset_mv"] == pytest.approx(2.0)
    assert out["cal_vcp_offset_en1_mv"] == pytest.approx(30.0)


def test_offset_about_the_corners_own_half_vdd(monkeypatch, ctx):
    ctx.vdd = 1.71
    out, _ = run(monkeypatch, ctx, (0.858, 0.852), (0.855, 0.855), (0.855, 0.856))
    assert out["cal_vcp_offset_mv"] == pytest.approx(3.0)


def test_rout_is_the_rise_over_fifty_microamps(monkeypatch, ctx):
    out, _ = run(monkeypatch, ctx, (0.9, 0.9), (0.9, 0.9), (0.9, 0.9014))
    assert out["cal_rout_ohm"] == pytest.approx(28.0)


@pytest.mark.parametrize("rout", [(0.9, 0.9), (0.9, 0.899)])
def test_rout_not_rising_fails(monkeypatch, ctx, rout):
    with pytest.raises(BenchError, match="did not rise"):
        run(monkeypatch, ctx, (0.9, 0.9), (0.9, 0.9), rout)


def test_decks_as_described(monkeypatch, ctx):
    _, seen = run(monkeypatch, ctx, (0.9, 0.9), (0.9, 0.9), (0.9, 0.901))
    decks = {j[0]: j[1] for j in seen[0]}
    assert "Ven en 0 0\n" in decks["cal_en0"] and "Ven en 0 1.8\n" in decks["cal_en1"]
    assert "Itest" not in decks["cal_en0"]
    assert "Itest 0 vcp PWL(0 0 5e-07 0 5.1e-07 5e-05)" in decks["cal_rout"]    # T_FROM = 5 x 100 ns


def test_the_hold_bench_runs_the_two_offset_decks_alone(monkeypatch, ctx):
    figs = {"cal_en0": {"vmax": 0.904, "vmin": 0.899}, "cal_en1": {"vmax": 0.9, "vmin": 0.88}}
    seen = stub_runs(monkeypatch, cal, lambda job: figs[job[0]])
    out = cal.measure_hold(ctx, {})
    assert out == pytest.approx({"cal_vcp_offset_mv": 4.0, "cal_vcp_offset_en1_mv": 20.0})
    assert [[j[0] for j in jobs] for jobs in seen] == [["cal_en0", "cal_en1"]]


def test_the_blocks_bench_runs_the_forcing_deck_alone(monkeypatch, ctx):
    seen = stub_runs(monkeypatch, cal, lambda job: {"vpre": 0.9, "vend": 0.9021})
    out = cal.measure_rout(ctx, {})
    assert out == pytest.approx({"cal_rout_ohm": 42.0})
    assert [[j[0] for j in jobs] for jobs in seen] == [["cal_rout"]]


def test_a_falling_forcing_step_fails_in_the_blocks_bench_too(monkeypatch, ctx):
    stub_runs(monkeypatch, cal, lambda job: {"vpre": 0.9, "vend": 0.899})
    with pytest.raises(BenchError):
        cal.measure_rout(ctx, {})
