"""Tests of benches/parts/divmm.py: reading the tank table (tests/cases/divmm/ holds the cases)."""
import pytest

from conftest import ROOT, FakeCtx
from parts import divmm
from spice import BenchError


def read(monkeypatch, name):
    monkeypatch.setattr(divmm, "TABLE", f"tests/cases/divmm/{name}")
    return divmm.read_table(FakeCtx(root=ROOT))


def test_reads_the_four_figures(monkeypatch):
    head, vals = read(monkeypatch, "good.txt")
    assert head.startswith("# divmm tests")
    assert vals == {"fin_ghz": 2.682571, "swing_v": 0.261488, "cm_v": 0.732708, "rp_ohm": 226.769}


def test_reads_the_committed_table():
    head, vals = divmm.read_table(FakeCtx(root=ROOT))
    assert head.startswith("# written by benches/parts/div.py")
    assert set(divmm.NEED) <= set(vals)
    assert 0 < vals["swing_v"] < vals["cm_v"] and vals["rp_ohm"] > 0 and vals["fin_ghz"] > 2


@pytest.mark.parametrize("name,match", [
    ("missing.txt", "missing"),
    ("empty.txt", "name the run"),
    ("no_provenance.txt", "name the run"),
    ("no_rp.txt", "rp_ohm"),
    ("unit_suffix.txt", "not understood"),
])
def test_a_bad_table_stops_the_bench(monkeypatch, name, match):
    with pytest.raises(BenchError, match=match):
        read(monkeypatch, name)


def test_a_garbled_number_stops_the_bench(monkeypatch):
    with pytest.raises((BenchError, ValueError)):
        read(monkeypatch, "two_points.txt")
