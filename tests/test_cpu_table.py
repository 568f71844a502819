"""Tests of benches/cpu_table.py on a run folder written by hand (tests/cases/cpu_table)."""
import os

import pytest

import cpu_table

RUN = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "cpu_table", "run")
CORNERS = ["tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]


def recs():
    return {(r["scope"], r["bench"], r["corner"], r["label"]): r for r in cpu_table.runs(RUN, CORNERS)}


def test_every_run_folder_is_found_and_no_deck_folder_is_taken_for_one():
    assert sorted(recs()) == sorted([
        ("spec check", "blocks", "tt_025C_1v80", ""),
        ("spec check", "blocks", "ss_125C_1v71", ""),
        ("spec check", "blocks", "ff_n40C_1v89", ""),
        ("spec check", "dcc", "tt_025C_1v80", "duty_in_45"),
        ("spec check", "dcc", "tt_025C_1v80", "duty_in_45_sample_1"),
        ("spec check", "spur", "tt_025C_1v80", "sample_1"),
        ("fault pump_mirror_slip", "blocks", "tt_025C_1v80", ""),
    ])


def test_each_figure_comes_from_its_source():
    r = recs()
    # the bench's own line (590 + 10 s), not its decks' sum (210 s)
    assert (r["spec check", "blocks", "tt_025C_1v80", ""]["cpu_s"], r["spec check", "blocks", "tt_025C_1v80", ""]["how"]) == (600.0, "")
    # the bench did not end: its decks, marked
    assert (r["spec check", "blocks", "ss_125C_1v71", ""]["cpu_s"], r["spec check", "blocks", "ss_125C_1v71", ""]["how"]) == (152.0, "d")
    # nothing to read: no figure, never zero
    assert r["spec check", "blocks", "ff_n40C_1v89", ""]["cpu_s"] is None
    # a deck bench: ngspice's transient times, every one in its log
    assert r["spec check", "dcc", "tt_025C_1v80", "duty_in_45_sample_1"]["cpu_s"] == 150.0
    assert r["spec check", "dcc", "tt_025C_1v80", "duty_in_45"]["how"] == "t"
    assert r["fault pump_mirror_slip", "blocks", "tt_025C_1v80", ""]["cpu_s"] == 900.0


def test_the_table_sums_by_bench_and_corner_and_names_what_has_no_figure():
    lines = cpu_table.table(cpu_table.runs(RUN, CORNERS), CORNERS)
    assert lines[0] == "| scope | bench | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | all |"
    rows = {tuple(c.strip() for c in l.strip("|").split("|"))[:2]: [c.strip() for c in l.strip("|").split("|")][2:]
            for l in lines[2:]}
    assert rows["spec check", "blocks"] == ["10.0", "2.5 d", "no figure", "12.5 d (3 runs), 1 without a figure"]
    assert rows["spec check", "dcc"] == ["4.0 t (2 runs)", "", "", "4.0 t (2 runs)"]
    assert rows["fault pump_mirror_slip", "blocks"] == ["15.0", "", "", "15.0"]
    # 600 + 152 + 90 + 150 + 180 + 900 s
    assert rows["all", "all benches"][-1] == "34.5 dt (7 runs), 1 without a figure"


def test_parts_split_a_run_into_its_parts_and_the_rest():
    out = "\n".join(cpu_table.parts_lines(cpu_table.runs(RUN, CORNERS)))
    assert "spec check: blocks at tt_025C_1v80: 10.0 CPU minutes, 3 decks 3.5" in out
    assert "  vco: 3.00 (2 decks: vco_b0 1.60, vco_b1 1.40)" in out
    assert "  besides the decks (the script and every other process it ran): 6.50" in out


@pytest.mark.parametrize("label,want", [
    ("tt_025C_1v80", ("tt_025C_1v80", "")),
    ("tt_025C_1v80_sample_3", ("tt_025C_1v80", "sample_3")),
    ("ss_125C_1v71_rclow", ("ss_125C_1v71_rclow", "")),     # a crossing's corner, named in full
    ("ss_125C_1v71_rclow_x_2", ("ss_125C_1v71_rclow", "x_2")),
    ("ff_n40C_1v95_x_1", ("ff_n40C_1v95", "x_1")),           # not in the list: by its form
])
def test_corner_names_are_split_from_the_run_label(label, want):
    assert cpu_table.split_corner(label, ["ss_125C_1v71_rclow", "ss_125C_1v71", "tt_025C_1v80"]) == want


def test_a_garbled_cpu_log_fails(tmp_path):
    d = tmp_path / "spec" / "blocks" / "tt_025C_1v80"
    d.mkdir(parents=True)
    (d / "cpu.log").write_text("bench blocks 12.0\n")
    with pytest.raises(ValueError, match="not a cpu.log line"):
        cpu_table.runs(str(tmp_path), CORNERS)


def test_a_folder_with_no_run_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="holds no run folder"):
        cpu_table.main([str(tmp_path)])
