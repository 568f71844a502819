"""Tests of benches/logic.py's own arithmetic: the VCO table it reads from a parameter file, the
band plan (the bands a search may end on, the offset that puts the target midway between two
bands) and the 'nearest' table it writes. The cases under Verilator are not run here."""
import os

import pytest

import logic
from conftest import CASES, ROOT

LOGIC = os.path.join(CASES, "logic")


def test_read_table_sorts_each_band():
    vco, vdd = logic.read_table(os.path.join(LOGIC, "one_nearest.txt"))
    assert vdd == 1.8 and sorted(vco) == list(range(8))
    assert vco[4] == [(0.8, 2.389e9), (1.0, 2.409e9)]


@pytest.mark.parametrize("name", ["seven_bands.txt", "no_vdd.txt", "no_such_table.txt"])
def test_read_table_refuses(name):
    with pytest.raises((SystemExit, FileNotFoundError)):
        logic.read_table(os.path.join(LOGIC, name))


def test_f_at_interpolates_and_carries_the_ends_on():
    pts = [(0.4, 2.30e9), (0.9, 2.35e9), (1.3, 2.39e9)]
    assert logic.f_at(pts, 0.65) == pytest.approx(2.325e9)
    assert logic.f_at(pts, 1.1) == pytest.approx(2.37e9)
    assert logic.f_at(pts, 0.2) == pytest.approx(2.28e9)
    assert logic.f_at(pts, 1.5) == pytest.approx(2.41e9)


def test_band_plan_one_nearest():
    fm, ok, df, vdd = logic.band_plan(os.path.join(LOGIC, "one_nearest.txt"))
    assert fm[4] == pytest.approx(2.399e9) and fm[5] == pytest.approx(2.354e9)
    assert ok == [4]
    # midway between band 4 (2.399) and band 5 (2.354): 2.3765 GHz, 17.5 MHz below 2.394
    assert df == pytest.approx(17.5e6)


def test_band_plan_two_within_a_count():
    fm, ok, df, vdd = logic.band_plan(os.path.join(LOGIC, "two_nearest.txt"))
    assert ok == [4, 5]
    assert df == pytest.approx(2.394e9 - 2.395e9)


def test_nearest_table_moves_three_bands(tmp_path):
    src = os.path.join(LOGIC, "one_nearest.txt")
    dst = tmp_path / "nearest.txt"
    logic.nearest_table(src, str(dst))
    vco, vdd = logic.read_table(str(dst))
    old, _ = logic.read_table(src)
    for b in range(8):
        want = logic.NEAREST_MOVE.get(b, logic.f_at(old[b], 0.9))
        assert logic.f_at(vco[b], 0.9) == pytest.approx(want, abs=1.0)
        # each band moved as a whole: its slope kept
        (v0, f0), (v1, f1) = vco[b]
        assert (f1 - f0) / (v1 - v0) == pytest.approx(100e6, rel=1e-6)
    assert dst.read_text().startswith("# written by benches/logic.py")


# ---- the logic's ports against the top level's (issue 27) ----

PORTS = os.path.join(LOGIC, "ports")
RTL = os.path.join(ROOT, "rtl", "lavssc_ctrl.sv")
PLL = os.path.join(ROOT, "circuits", "pll.spice")


def test_ctrl_ports_reads_widths_and_lists():
    ports = logic.ctrl_ports(RTL)
    got = {n: (d, w) for d, n, w in ports}
    assert got["up"] == ("input", 1) and got["dn"] == ("input", 1)
    assert got["band"] == ("output", 3) and got["p"] == ("output", 4) and got["pwdata"] == ("input", 32)
    assert len(got) == len(ports)        # no port read twice


def test_ctrl_ports_refuses_an_unread_line():
    with pytest.raises(SystemExit):
        logic.ctrl_ports(os.path.join(PORTS, "ctrl_garbled.sv"))


def test_subckt_nets_joins_continuations_and_skips_passives():
    ports, nets = logic.subckt_nets(os.path.join(PORTS, "pll_dangling.spice"))
    assert ports[:3] == ["vdd", "vss", "ref"] and ports[-6:] == ["dnl", "vcp", "vctrl", "clk_out",
                                                                 "clk_outb", "cmp"]
    assert "dnl" in nets and "upl" not in nets and "pfd" not in nets


def test_unwired_before_issue_27_finds_up_and_dn():
    ports, nets = logic.subckt_nets(os.path.join(PORTS, "pll_no_updn.spice"))
    out = logic.unwired_ports(logic.ctrl_ports(RTL), ports, nets)
    assert [n for n, _ in out] == ["up", "dn"]
    assert "no pll port upl" in out[0][1]


def test_unwired_finds_a_port_on_no_instance():
    ports, nets = logic.subckt_nets(os.path.join(PORTS, "pll_dangling.spice"))
    out = logic.unwired_ports(logic.ctrl_ports(RTL), ports, nets)
    assert out == [("up", "pll's upl reaches no instance")]


def test_unwired_on_the_design_is_empty():
    ports, nets = logic.subckt_nets(PLL)
    assert logic.unwired_ports(logic.ctrl_ports(RTL), ports, nets) == []


@pytest.mark.parametrize("ctrl, wiring", [
    ([("input", "foo", 1)], {}),                                   # a port the table lacks
    ([("output", "band", 3)], {"band": ["b1", "b0"]}),             # widths differ
    ([("input", "up", 1)], {"up": ["upl"], "gone": None}),         # a stale entry
])
def test_unwired_refuses(ctrl, wiring):
    with pytest.raises(SystemExit):
        logic.unwired_ports(ctrl, ["upl", "b1", "b0"], {"upl", "b1", "b0"}, wiring)
