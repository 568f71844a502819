"""Tests of benches/results_table.py's reading of a signoff run: each row's figure at each corner,
its limit, what made it, and its state, from report.json and spec/values.csv of an ended run, or
from the benches' command.log lines of a run that has not ended. The run folders and a small
project root (its specification rows and README) are hand-written in tests/cases/results_table/;
the README written is a copy in the test's own folder."""
import json
import os
import shutil

import pytest

import results_table
from conftest import CASES

CASE = os.path.join(CASES, "results_table")


@pytest.fixture
def root(tmp_path, monkeypatch):
    r = tmp_path / "root"
    shutil.copytree(os.path.join(CASE, "root"), r)
    monkeypatch.setattr(results_table, "ROOT", str(r))
    return r


def table(root, folder, name="test run"):
    results_table.main(folder, name)
    text = (root / "README.md").read_text()
    assert text.startswith("# results_table tests") and text.rstrip().endswith("Text after.")
    body = text.split("<!-- results:begin -->\n")[1].split("<!-- results:end -->")[0]
    assert "old table" not in body
    rows = {}
    for line in body.splitlines():
        if line.startswith("| ") and not line.startswith("| row "):
            cells = [c.strip() for c in line.strip("|").split("|")]
            rows[cells[0]] = cells
    return body, rows


def test_ended_run_figures_by_corner(root):
    body, rows = table(root, os.path.join(CASE, "run_ended"))
    # row, figure, made by, limit, tt, ss, ff, state
    assert rows["vco_fmin"] == ["vco_fmin", "blocks.vco_fmin_ghz", "schematic", "<= 2.34 GHz",
                                "2.259", "2.248", "2.264", "pass"]
    # values.csv lists ff first: each value still goes under its own corner
    assert rows["band_overlap"][4:] == ["193.2", "15.6", "235.7", "open"]
    assert rows["loop_bw"][2:4] == ["model", ">= 0.5 and <= 2 MHz"]
    assert rows["ssc_peak_drop"][7] == "pass (stretch)"
    assert "Verdict of that run: SIGNOFF OPEN." in body
    assert "from test run" in body.splitlines()[0]


def test_ended_run_reads_values_csv_not_the_logs(root):
    _, rows = table(root, os.path.join(CASE, "run_ended"))
    assert rows["vco_fmin"][4] == "2.259"          # the command.log there says 9.999


def test_rows_not_measured_and_rows_of_one_corner(root):
    _, rows = table(root, os.path.join(CASE, "run_ended"))
    assert rows["pump_mismatch"][4:] == ["not measured"] * 3 + ["not judged"]
    assert rows["logic_failures"][2:] == ["RTL around the model", "<= 0", "0", "", "", "pass"]


def test_unfinished_run_reads_the_printed_lines(root):
    body, rows = table(root, os.path.join(CASE, "run_unfinished"))
    assert rows["vco_fmin"][4:] == ["2.259", "2.248", "not measured", "not judged"]
    assert rows["band_overlap"][4:7] == ["193.2", "15.6", "not measured"]
    # "# loop_bw_mhz = 3" and "loop_bw_mhz: none" at ss are no figure lines
    assert rows["loop_bw"][4:7] == ["1.21", "not measured", "not measured"]
    assert rows["logic_failures"][4] == "0"
    assert "not reached: the run had not ended; nothing judged" in body


def test_made_by():
    mb = results_table.made_by
    assert mb({"figure": "blocks.loop_bw_mhz"}) == "model"
    assert mb({"figure": "blocks.vco_fmin_ghz"}) == "schematic"
    assert mb({"figure": "loop.step_err_pct"}) == "model against the settling run"
    assert mb({"figure": "loop.locked"}).startswith("schematic (settling run")
    assert mb({"figure": "logic.failures"}) == "RTL around the model"
    assert mb({"figure": "blocks.rj_ps"}).startswith("estimate")


def test_limit_text():
    assert results_table.limit({"min": 20, "unit": "%"}) == ">= 20 %"
    assert results_table.limit({"max": 2.34, "unit": "GHz"}) == "<= 2.34 GHz"
    assert results_table.limit({"min": 0.5, "max": 2, "unit": "MHz"}) == ">= 0.5 and <= 2 MHz"


def test_garbled_report_fails(root, tmp_path):
    run = tmp_path / "run"
    shutil.copytree(os.path.join(CASE, "run_ended"), run)
    (run / "report.json").write_text('{"verdict": "SIGNOFF OPEN", "checks": ')
    with pytest.raises(json.JSONDecodeError):
        results_table.main(str(run), "garbled")


def test_report_without_its_spec_section_fails(root, tmp_path):
    run = tmp_path / "run"
    shutil.copytree(os.path.join(CASE, "run_ended"), run)
    (run / "report.json").write_text('{"verdict": "SIGNOFF OPEN", "checks": {}}')
    with pytest.raises(KeyError):
        results_table.main(str(run), "no spec")


def test_readme_without_markers_fails(root):
    (root / "README.md").write_text("# no markers\n")
    with pytest.raises(SystemExit):
        results_table.main(os.path.join(CASE, "run_ended"), "x")


def test_missing_run_folder_fails(root):
    before = (root / "README.md").read_text()
    with pytest.raises(SystemExit):
        results_table.main(os.path.join(CASE, "no_such_run"), "typo")
    assert (root / "README.md").read_text() == before


def test_source_names_the_extraction_where_values_csv_records_it():
    r = {"name": "div_errors", "figure": "blocks.div_errors"}
    assert results_table.source(r, {"schematic"}) == "schematic"
    assert results_table.source(r, None) == "schematic"
    assert results_table.source(r, {"extracted", "schematic"}) == "extracted/schematic"
    m = {"name": "loop_bw", "figure": "blocks.loop_bw_mhz"}
    assert results_table.source(m, {"extracted"}) == "model"
