"""Tests of benches/bench.py's part runner: a part's early decks once the parts that they need
have ended, before the rest of what the part needs (EARLY)."""
import os
import sys
import time
import types

import bench


def _fake(monkeypatch, name, **funcs):
    mod = types.ModuleType(f"parts.{name}")
    for k, f in funcs.items():
        setattr(mod, k, f)
    monkeypatch.setitem(sys.modules, f"parts.{name}", mod)
    return mod


def _env(monkeypatch, tmp_path):
    for k, v in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                 "SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25",
                 "SIGNOFF_COIL_Q": "11"}.items():
        monkeypatch.setenv(k, v)


def test_early_runs_once_its_parts_have_ended_and_before_the_rest(monkeypatch, tmp_path):
    _env(monkeypatch, tmp_path)
    seen = []
    _fake(monkeypatch, "fv", measure=lambda ctx, prev: seen.append("fv") or {"a": 1})

    def slow(ctx, prev):
        time.sleep(0.3)
        seen.append("fm")
        return {"b": 2}
    _fake(monkeypatch, "fm", measure=slow)
    got = {}
    _fake(monkeypatch, "fn",
          early=lambda ctx, prev: seen.append("fn.early") or got.update(early=dict(prev)),
          measure=lambda ctx, prev: seen.append("fn") or got.update(late=dict(prev)) or {})
    monkeypatch.setitem(bench.NEEDS, "fv", ())
    monkeypatch.setitem(bench.NEEDS, "fm", ("fv",))
    monkeypatch.setitem(bench.NEEDS, "fn", ("fv", "fm"))
    monkeypatch.setitem(bench.EARLY, "fn", ("fv",))
    bench.run(["fv", "fm", "fn"])
    assert seen.index("fn.early") < seen.index("fm") < seen.index("fn")
    assert got["early"] == {"fv": {"a": 1}}
    assert got["late"] == {"fv": {"a": 1}, "fm": {"b": 2}}


def test_no_early_call_when_its_parts_are_not_in_the_bench(monkeypatch, tmp_path):
    _env(monkeypatch, tmp_path)
    seen = []
    _fake(monkeypatch, "fn2", early=lambda ctx, prev: seen.append("early"),
          measure=lambda ctx, prev: seen.append("measure") or {})
    monkeypatch.setitem(bench.EARLY, "fn2", ("absent",))
    bench.run(["fn2"])
    assert seen == ["measure"]


def test_the_bench_records_its_whole_cpu_at_its_end(ctx):
    import time
    import bench
    import spice
    sum(i * i for i in range(200000))          # some CPU of the script's own
    bench.record_bench_cpu(ctx, "blocks", time.monotonic() - 1.0)
    with open(os.path.join(ctx.dir, spice.CPU_LOG)) as f:
        (kind, name, part, user, system, wall), = [l.rstrip("\n").split("\t") for l in f]
    assert (kind, name, part) == ("bench", "blocks", "")
    assert float(user) > 0 and float(wall) >= 1.0
