"""Tests of benches/spice.py: the figure parser, the error patterns, run_deck and run_many."""
import os
import threading
import time

import pytest

import spice
from spice import LINE, ERRORS, BenchError, deck_cost, run_deck


def parse(line):
    m = LINE.match(line)
    return (m.group(1), float(m.group(2))) if m else None


# ---- the 'name = number' parser ----

@pytest.mark.parametrize("line,want", [
    ("x = 1.5e-09", ("x", 1.5e-9)),
    ("tr                  =  1.150000e-08", ("tr", 1.15e-8)),          # meas's own line
    ("p0 = 6.25e-09 targ=  1.0e-07 trig=  9.3e-08", ("p0", 6.25e-9)),  # meas trig/targ
    ("x2 = 2.3E-08", ("x2", 2.3e-8)),                                  # echo of $&x
    ("  v_b = -3", ("v_b", -3.0)),
    ("y=.5", ("y", 0.5)),
    ("z = +4.", ("z", 4.0)),
    ("q = 7e3", ("q", 7000.0)),
])
def test_parser_reads_figures(line, want):
    assert parse(line) == want


@pytest.mark.parametrize("line", [
    "x = 3.3V",           # a unit run on: no figure (was read as 3)
    "x = 1.5e",           # a cut exponent (was read as 1)
    "x = 1.2.3",          # two numbers run together (was read as 1.2)
    "x = 12abc",
    "x = nan",
    "x = inf",
    "x = ",
    "x2 = ",              # echo of a variable that does not exist
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "No. of Data Rows : 344",
    "1x = 3",
])
def test_parser_refuses_garbled_lines(line):
    assert parse(line) is None


# ---- the error patterns ----

@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a 0 nosuch",
    "Error: &nosuchvec: no such variable.",
    " meas tran bad when v(a)=5 rise=1 failed!",
    "Error: measure  bad  when(WHEN) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22: trouble with node \"x\"",
    "Error: singular matrix:  check nodes x and y",
    "Could not find include file foo.spice",
    "Error on line 3 : x1 a b c",
    "Unable to find definition of model nfet",
])
def test_error_lines_are_errors(line):
    assert ERRORS.search(line)


@pytest.mark.parametrize("line", [
    "Note: Compatibility modes selected: hs a",
    "Circuit: * lavssc vco_b3 at tt_025C_1v80",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "Using SPARSE 1.3 as Direct Linear Solver",
    "No. of Data Rows : 344",
    "Note: Simulation executed from .control section",
    "f_b3_0 = 2.3e+09",
    "cal_fail = 0",
])
def test_ordinary_lines_are_not_errors(line):
    assert not ERRORS.search(line)


# ---- run_deck on tiny decks (ngspice; a missing ngspice fails these tests) ----

DIVIDER = """V1 a 0 {vdd}
R1 a b 3k
R2 b 0 1k
.control
op
let vb = v(b)
echo "vb = $&vb"
.endc"""


def test_run_deck_returns_the_printed_figures(ctx):
    figs = run_deck(ctx, "divider", DIVIDER, ["vb"])
    assert figs["vb"] == pytest.approx(1.8 / 4, rel=1e-9)   # vdd from the header, 1.8 V


def test_run_deck_reads_meas_lines(ctx):
    body = """V1 a 0 pwl(0 0 10n 1)
R1 a 0 1k
.control
tran 0.1n 10n
meas tran t_half when v(a)=0.5 rise=1
meas tran t_q when v(a)=0.25 rise=1
.endc"""
    figs = run_deck(ctx, "ramp", body, ["t_half", "T_Q"])   # names are not case-sensitive
    assert figs["t_half"] == pytest.approx(5e-9, rel=1e-6)
    assert figs["t_q"] == pytest.approx(2.5e-9, rel=1e-6)


def test_run_deck_fails_on_a_failed_measure(ctx):
    body = """V1 a 0 1
R1 a 0 1k
.control
tran 0.1n 10n
meas tran t_high when v(a)=5 rise=1
let y = 1
echo "y = $&y"
.endc"""
    with pytest.raises(BenchError, match="ngspice failed"):
        run_deck(ctx, "failed_meas", body, ["y"])


def test_run_deck_fails_on_an_unknown_subcircuit(ctx):
    body = "V1 a 0 1\nX1 a 0 nosuch\n.control\nop\n.endc"
    with pytest.raises(BenchError, match="ngspice failed"):
        run_deck(ctx, "unknown_subckt", body, [])


def test_run_deck_fails_on_a_figure_not_printed(ctx):
    with pytest.raises(BenchError, match="no value for vc"):
        run_deck(ctx, "divider_vc", DIVIDER, ["vb", "vc"])


def test_run_deck_fails_on_an_echo_of_nothing(ctx):
    body = "V1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"y = $&nosuchvec\"\n.endc"
    with pytest.raises(BenchError):
        run_deck(ctx, "echo_nothing", body, ["y"])


def test_run_deck_takes_no_garbled_figure(ctx):
    body = "V1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"x = 3.3V\"\n.endc"
    with pytest.raises(BenchError, match="no value for x"):
        run_deck(ctx, "garbled", body, ["x"])


# ---- run_many without ngspice: run_deck stood in for ----

@pytest.fixture
def fresh_pool(monkeypatch):
    """A pool and memo of this test's own (the module keeps one of each for a whole bench)."""
    monkeypatch.setattr(spice, "_POOL", None)
    monkeypatch.setattr(spice, "_MEMO", {})


def _job(name, tstop_ns):
    return (name, f".tran 1p {tstop_ns}n", ["f"])


def test_run_many_returns_figures_in_the_order_of_jobs(ctx, monkeypatch, fresh_pool):
    calls = []

    def fake(ctx, name, body, expect, *inc):
        calls.append(name)
        return {"f": float(name[1:])}
    monkeypatch.setattr(spice, "run_deck", fake)
    ctx.jobs = 2
    jobs = [_job("d1", 1), _job("d2", 50), _job("d3", 5), _job("d4", 20)]
    res = spice.run_many(ctx, jobs)
    assert [r["f"] for r in res] == [1.0, 2.0, 3.0, 4.0]
    assert sorted(calls) == ["d1", "d2", "d3", "d4"]


def test_run_many_raises_when_a_deck_fails(ctx, monkeypatch, fresh_pool):
    def fake(ctx, name, body, expect, *inc):
        if name == "bad":
            raise BenchError("bad: ngspice failed")
        return {"f": 1.0}
    monkeypatch.setattr(spice, "run_deck", fake)
    with pytest.raises(BenchError, match="bad"):
        spice.run_many(ctx, [_job("good", 1), _job("bad", 2), _job("good2", 3)])


def test_run_many_runs_a_queued_deck_once(ctx, monkeypatch, fresh_pool):
    calls = []

    def fake(ctx, name, body, expect, *inc):
        calls.append(name)
        return {"f": 1.0}
    monkeypatch.setattr(spice, "run_deck", fake)
    a = spice.run_many(ctx, [_job("same", 1), _job("same", 1)])
    b = spice.run_many(ctx, [_job("same", 1)])
    assert calls == ["same"] and a == [{"f": 1.0}] * 2 and b == [{"f": 1.0}]


def test_queue_starts_the_longest_deck_first(ctx, monkeypatch, fresh_pool):
    gate, order = threading.Event(), []

    def fake(ctx, name, body, expect, *inc):
        if name == "gate":
            assert gate.wait(20), "the test never opened the gate"
        else:
            order.append(name)
        return {"f": 1.0}
    monkeypatch.setattr(spice, "run_deck", fake)
    ctx.jobs = 1
    first = spice.submit(ctx, _job("gate", 1000))          # holds the one worker
    futs = [spice.submit(ctx, j) for j in (_job("short", 1), _job("long", 100), _job("mid", 10))]
    gate.set()
    for f in [first] + futs:
        f.result()
    assert order == ["long", "mid", "short"]


@pytest.mark.parametrize("body,cost", [
    (".tran 1p 10n", 1e4),
    ("tran 10p 1u 0 5p", 2e5),          # the smallest of tstep and tmax
    ("tran 1.0e-11 3.0e-7 0 1.0e-11", 3e4),
    ("V1 a 0 1\n.op", 1.0),             # no transient
    (".tran 1p 10n\n.tran 1p 20n", 3e4),
])
def test_deck_cost(body, cost):
    assert deck_cost(body) == pytest.approx(cost, rel=1e-9)


# ---- the machine's bound on ngspice runs (spice.room, spice._Pool) ----

def test_room_below_the_bench_s_own_minimum_whatever_the_machine_holds():
    assert spice.room(0, 1, 10, count=lambda: 50)
    assert spice.room(2, 3, 10, count=lambda: 50)
    assert not spice.room(3, 3, 10, count=lambda: 50)


def test_room_above_the_minimum_only_while_the_machine_has_fewer_than_its_bound():
    assert spice.room(1, 1, 10, count=lambda: 9)
    assert not spice.room(1, 1, 10, count=lambda: 10)
    assert not spice.room(5, 1, 10, count=lambda: 11)


def test_ngspice_running_counts_a_number():
    n = spice.ngspice_running()
    assert isinstance(n, int) and n >= 0


def _held_decks(pool, n):
    """n decks on pool, each held until the returned gate is set; the list of those started."""
    gate = threading.Event()
    started = []

    def deck(k):
        started.append(k)
        gate.wait(5)
        return k

    return [pool.submit(0, deck, k) for k in range(n)], gate, started


def test_pool_holds_its_further_decks_while_the_machine_is_full(monkeypatch):
    monkeypatch.setattr(spice, "ROOM_POLL_S", 0.01)
    full = {"n": 99}
    pool = spice._Pool(3, min_jobs=1, machine_runs=10, count=lambda: full["n"])
    futs, gate, started = _held_decks(pool, 3)
    time.sleep(0.3)
    assert len(started) == 1            # its minimum alone, the machine being full
    full["n"] = 0                       # room: the others start, one a poll apart
    time.sleep(0.3)
    assert len(started) == 3
    gate.set()
    assert sorted(f.result(timeout=5) for f in futs) == [0, 1, 2]
    pool.close()


def test_pool_runs_up_to_its_minimum_at_once_on_a_full_machine(monkeypatch):
    monkeypatch.setattr(spice, "ROOM_POLL_S", 0.01)
    pool = spice._Pool(4, min_jobs=2, machine_runs=10, count=lambda: 99)
    futs, gate, started = _held_decks(pool, 4)
    time.sleep(0.3)
    assert len(started) == 2
    gate.set()
    assert sorted(f.result(timeout=5) for f in futs) == [0, 1, 2, 3]
    pool.close()


# ---- each deck's CPU, by the kernel's accounting of its ngspice (run_ngspice, cpu.log) ----

LONG = """R1 a b 1k
C1 b 0 1p
V1 a 0 pulse(0 1 0 1p 1p 1n 2n)
.control
tran 1p {stop}
print v(b)[3]
.endc
"""


def cpu_lines(ctx):
    with open(os.path.join(ctx.dir, spice.CPU_LOG)) as f:
        return [l.rstrip("\n").split("\t") for l in f]


def test_each_deck_leaves_its_cpu_line_with_its_part(ctx):
    spice.set_part("vco")
    try:
        run_deck(ctx, "rc_long", LONG.format(stop="0.2u"), [])
    finally:
        spice.set_part("")
    (kind, name, part, user, system, wall), = cpu_lines(ctx)
    assert (kind, name, part) == ("deck", "rc_long", "vco")
    # 250 cycles at 1 ps steps: ngspice's own work, measurable; never more CPU than its wall time
    assert float(user) > 0.05
    assert float(user) + float(system) <= float(wall) + 0.05


def test_a_failed_deck_still_leaves_its_cpu_line(ctx):
    with pytest.raises(BenchError):
        run_deck(ctx, "unknown_subckt2", "X1 a 0 nosuch\n.op\n", [])
    assert [l[:2] for l in cpu_lines(ctx)] == [["deck", "unknown_subckt2"]]


def test_a_deck_past_its_timeout_is_killed_and_fails(ctx):
    with pytest.raises(BenchError, match="ran past"):
        run_deck(ctx, "rc_endless", LONG.format(stop="10"), [], timeout=0.5)
    assert [l[:2] for l in cpu_lines(ctx)] == [["deck", "rc_endless"]]


def test_run_ngspice_returns_the_exit_status_and_both_streams(tmp_path):
    (tmp_path / "t.sp").write_text("* t\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n")
    rc, out, err, user, system = spice.run_ngspice(str(tmp_path), "t.sp", 60)
    assert rc == 0 and "v(a) = 1" in out
    assert user >= 0 and system >= 0
