"""Tests of benches/flow.py's report reading: worst setup and hold slack at each corner and over
both, route violations, cells, areas; a missing report, a missing section or an unparsed line
must stop the bench. The reports are hand-written in tests/cases/flow/ to the formats that
flow.py reads (flow/report.tcl's slack lines, OpenROAD's DRT-0199, ANT-0001/0002, cell type and
design area messages, a DEF header, Yosys's stat); the flow itself is not run."""
import os
import shutil
import types

import pytest

import flow
from conftest import CASES

FLOW = os.path.join(CASES, "flow")
SUB = os.path.join("sky130hd", "lavssc_ctrl", "base")
MET = os.path.join(FLOW, "met", "orfs")
BAD = os.path.join(FLOW, "bad")


def rep(name):
    return os.path.join(MET, "reports", SUB, name)


def log(name):
    return os.path.join(MET, "logs", SUB, name)


# ---- slack ----

def test_corner_slacks():
    sl = flow.corner_slacks(rep("6_corners.rpt"))
    assert sl == {("slow", "setup"): (-1.24, "u_ctrl/u_mash/acc2_reg[23]/D"),
                  ("slow", "hold"): (0.31, "u_ctrl/u_seq/state_reg[1]/D"),
                  ("fast", "setup"): (2.1, "u_ctrl/u_mash/acc2_reg[23]/D"),
                  ("fast", "hold"): (0.05, "u_ctrl/u_sync/q_reg[0]/D")}


@pytest.mark.parametrize("name", ["corners_na.rpt", "corners_no_fast.rpt", "corners_twice.rpt",
                                  "corners_typ.rpt", "corners_stray.rpt", "corners_empty.rpt",
                                  "no_such_report.rpt"])
def test_corner_slacks_refuse(name):
    with pytest.raises(SystemExit) as e:
        flow.corner_slacks(os.path.join(BAD, name))
    assert e.value.code == 1


# ---- routing ----

def test_route_counts_take_the_last_iteration():
    assert flow.route_counts(log("5_2_route.log"), rep("5_route_drc.rpt")) == (2, 1, 1)


@pytest.mark.parametrize("logname,drc", [
    ("route_no_drt.log", "5_route_drc.rpt"),       # no router count
    ("route_no_ant.log", "5_route_drc.rpt"),       # no antenna check
    ("route_three.log", "5_route_drc.rpt"),        # 3 counted, 2 markers in the report
    ("route_no_such.log", "5_route_drc.rpt"),
])
def test_route_counts_refuse(logname, drc):
    with pytest.raises(SystemExit):
        flow.route_counts(os.path.join(BAD, logname), rep(drc))


def test_route_counts_without_the_marker_report_fail():
    with pytest.raises(SystemExit):
        flow.route_counts(log("5_2_route.log"), os.path.join(BAD, "no_such_drc.rpt"))


# ---- cells and areas ----

def test_cell_report():
    # 1013 in all, less 210 fill and 96 tap cells; the last design-area line
    assert flow.cell_report(log("6_report.log")) == (707, 6782.0, 41.0)


@pytest.mark.parametrize("name", ["report_no_fill.log", "report_no_area.log", "no_such.log"])
def test_cell_report_refuses(name):
    with pytest.raises(SystemExit):
        flow.cell_report(os.path.join(BAD, name))


def test_die_area():
    assert flow.die_area(os.path.join(MET, "results", SUB, "6_final.def")) == pytest.approx(18000.0)
    with pytest.raises(SystemExit):
        flow.die_area(os.path.join(BAD, "def_no_units.def"))


def test_synth_cells_takes_the_hierarchy_total():
    assert flow.synth_cells(rep("synth_stat.txt")) == 1020
    with pytest.raises(SystemExit):
        flow.synth_cells(os.path.join(BAD, "synth_no_count.txt"))


# ---- main: the printed figures, the flow stood in for ----

def run_main(tmp_path, monkeypatch, capsys, corners=None, rc=0):
    orfs = tmp_path / "orfs"
    shutil.copytree(MET, orfs)
    if corners:
        shutil.copy(os.path.join(FLOW, corners), orfs / "reports" / SUB / "6_corners.rpt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow.subprocess, "run", lambda *a, **k: types.SimpleNamespace(returncode=rc))
    flow.main()
    out = capsys.readouterr().out
    figs = {}
    for line in out.splitlines():
        if " = " in line and not line.startswith("flow:"):
            k, v = line.split(" = ")
            figs[k] = float(v)
    return figs


def test_main_prints_the_worst_of_both_corners(tmp_path, monkeypatch, capsys):
    f = run_main(tmp_path, monkeypatch, capsys)
    assert f["setup_slack_ns"] == -1.24 and f["hold_slack_ns"] == 0.05
    assert (f["setup_slack_slow_ns"], f["setup_slack_fast_ns"]) == (-1.24, 2.1)
    assert (f["hold_slack_slow_ns"], f["hold_slack_fast_ns"]) == (0.31, 0.05)
    assert f["route_violations"] == 2 + 1 + 1
    assert (f["synth_cells"], f["cells"], f["cell_area_um2"], f["die_area_um2"],
            f["utilization_pct"]) == (1020, 707, 6782, 18000, 41)


def test_main_worst_from_the_other_corners(tmp_path, monkeypatch, capsys):
    f = run_main(tmp_path, monkeypatch, capsys, corners="corners_swapped.rpt")
    assert f["setup_slack_ns"] == -0.5 and f["hold_slack_ns"] == 0.02
    assert (f["setup_slack_slow_ns"], f["setup_slack_fast_ns"]) == (2.1, -0.5)


def test_main_stops_when_the_flow_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit) as e:
        run_main(tmp_path, monkeypatch, capsys, rc=2)
    assert e.value.code == 1
    assert "setup_slack_ns" not in capsys.readouterr().out


def test_main_stops_on_a_missing_report(tmp_path, monkeypatch, capsys):
    orfs = tmp_path / "orfs"
    shutil.copytree(MET, orfs)
    os.remove(orfs / "reports" / SUB / "5_route_drc.rpt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow.subprocess, "run", lambda *a, **k: types.SimpleNamespace(returncode=0))
    with pytest.raises(SystemExit):
        flow.main()
    assert "route_violations" not in capsys.readouterr().out
