"""Tests of benches/parts/bias.py: the start-up judgment (each output against its operating
point, the worst deviation) and the consumers' figures, with the decks stood in for."""
import os

import pytest

from conftest import CASES, FakeCtx, stub_runs
from parts import bias
from spice import BenchError

OUTS = bias.OUTS


def answers(start=None, consumers=None):
    """Deck figures: start = {ramp tag: {out: (dc, tran)}} over a default of -20 uA at both
    (currents through the 0 V meters run negative); consumers = the consumer deck's figures."""
    start = start or {}
    cons = consumers or {**{f"c_{o}": -(18e-6 + 1e-6 * k) for k, o in enumerate(OUTS)},
                         "ibias": -150e-6, "pdmax": 3e-9}

    def answer(job):
        name = job[0]
        if name == "bias_consumers":
            return cons
        tag = name.rsplit("_", 1)[1]
        r = {}
        for o in OUTS:
            dc, tr = start.get(tag, {}).get(o, (-20e-6, -20e-6))
            r[f"dc_{o}"], r[f"tr_{o}"] = dc, tr
        return r
    return answer


def run(monkeypatch, ctx, **kw):
    stub_runs(monkeypatch, bias, answers(**kw))
    return bias.measure(ctx, {})


def test_all_outputs_settled(monkeypatch, ctx):
    out = run(monkeypatch, ctx)
    assert out["bias_start_ok"] == 1 and out["bias_start_worst_pct"] == 0.0


def test_deviation_just_inside_twenty_percent(monkeypatch, ctx):
    out = run(monkeypatch, ctx, start={"1u": {"ib_div": (-20e-6, -16.02e-6)}})
    assert out["bias_start_ok"] == 1
    assert out["bias_start_worst_pct"] == pytest.approx(19.9)


def test_deviation_over_twenty_percent_fails(monkeypatch, ctx):
    out = run(monkeypatch, ctx, start={"100u": {"ib_dcc": (-20e-6, -24.1e-6)}})
    assert out["bias_start_ok"] == 0
    assert out["bias_start_worst_pct"] == pytest.approx(20.5)


@pytest.mark.parametrize("big,small", [("1n", "100u"), ("100u", "1n")])
def test_worst_is_the_largest_in_either_order(monkeypatch, ctx, big, small):
    out = run(monkeypatch, ctx, start={big: {"ib_cp": (-20e-6, -23e-6)},
                                       small: {"ib_vco": (-20e-6, -18e-6)}})
    assert out["bias_start_worst_pct"] == pytest.approx(15.0)
    assert out["bias_start_ok"] == 1


def test_a_dead_output_at_the_operating_point_fails(monkeypatch, ctx):
    # under 10 uA at full vdd: no start-up to judge against; counts as 100 %
    out = run(monkeypatch, ctx, start={"1n": {"ib_buf": (-2e-6, -2e-6)}})
    assert out["bias_start_ok"] == 0 and out["bias_start_worst_pct"] == 100.0


def test_zero_current_after_the_ramp_fails(monkeypatch, ctx):
    out = run(monkeypatch, ctx, start={"1n": {"ib_cml": (-20e-6, -1e-12)}})
    assert out["bias_start_ok"] == 0
    assert out["bias_start_worst_pct"] == pytest.approx(100.0, abs=1e-3)


def test_missing_operating_point_fails(monkeypatch, ctx):
    def answer(job):
        r = answers()(job)
        if job[0] == "bias_start_1u":
            del r["dc_ib_vco"]
        return r
    stub_runs(monkeypatch, bias, answer)
    with pytest.raises(BenchError, match="no operating-point value for ib_vco"):
        bias.measure(ctx, {})


def test_consumer_figures(monkeypatch, ctx):
    out = run(monkeypatch, ctx)
    for k, o in enumerate(OUTS):
        assert out[f"{o}_ua"] == pytest.approx(18 + k)
    assert out["bias_sink_total_ua"] == pytest.approx(sum(18 + k for k in range(6)))
    assert out["bias_power_mw"] == pytest.approx(150e-6 * 1.8 * 1e3)
    assert out["bias_pd_max_ua"] == pytest.approx(3e-3)
    assert set(out["consumers"].values()) == {"stand-in"}


def test_consumers_found_in_the_netlist(tmp_path, monkeypatch):
    ctx = FakeCtx(dir=tmp_path, netlist=os.path.join(CASES, "bias", "cells_cp_vco.spice"))
    seen = stub_runs(monkeypatch, bias, answers())
    out = bias.measure(ctx, {})
    assert out["consumers"] == {"ib_cp": "cp", "ib_vco": "vco", "ib_cml": "stand-in",
                                "ib_div": "stand-in", "ib_buf": "stand-in", "ib_dcc": "stand-in"}
    cons = [j for j in seen[0] if j[0] == "bias_consumers"][0]
    assert cons[3] == ("circuits/coil.spice",)          # the VCO's coil comes with it
