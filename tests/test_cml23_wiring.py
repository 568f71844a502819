"""Tests of benches/cml23_wiring.py: each net's wiring from an extracted netlist, the budget
figures, and the cell's area from a GDS's bounding box."""
import io
import math
import struct
from pathlib import Path

import pytest

import cml23_wiring as w

CASE = Path(__file__).parent / "cases" / "cml23_wiring" / "extracted.spice"


def table():
    caps, named = w.capacitors(CASE.read_text())
    return w.per_net(caps), named, caps


def test_values():
    assert w.value("1.5e-15") == pytest.approx(1.5e-15)
    assert w.value("10f") == pytest.approx(1e-14)
    assert w.value("10fF") == pytest.approx(1e-14)
    assert w.value("2meg") == pytest.approx(2e6)
    with pytest.raises(w.WiringError):
        w.value("abc")


def test_each_net_sums_every_capacitor_at_both_ends():
    t, named, caps = table()
    assert len(caps) == 13
    # ckp: 12 (clkp) + 2.5 (vss) + 1 (ckn)
    assert w.total(t, "ckp") * 1e15 == pytest.approx(15.5)
    # ckn: 1 (ckp) + 11.5 (clkn) + 3 (vss)
    assert w.total(t, "ckn") * 1e15 == pytest.approx(15.5)
    # clkn's ground is written VSS: filed under vss
    assert t["clkn"]["vss"] * 1e15 == pytest.approx(4.5)
    assert w.total(t, "clkp") * 1e15 == pytest.approx(16.0)
    # a continuation line joins its capacitor
    assert w.total(t, "outn") * 1e15 == pytest.approx(7.0)
    assert w.total(t, "outp") * 1e15 == pytest.approx(8.0)
    # a net with no capacitor reads zero; it is still in the netlist
    assert w.total(t, "h4") == 0.0 and "h4" in named


def test_worst_and_missing_nets():
    t, named, _ = table()
    clk, net = w.worst(t, w.CLOCK, named)
    assert net == "clkp" and clk == pytest.approx(16.0)
    f, fnet = w.worst(t, w.F, named)
    assert fnet == "outp" and f == pytest.approx(8.0)
    with pytest.raises(w.WiringError):
        w.worst(t, ("ckp", "nosuchnet"), named)


def test_in_parallel_with_a_mim():
    t, _, caps = table()
    par = w.parallel_to_capacitors(CASE.read_text())
    assert ("ckp", "clkp") in par and ("ckn", "clkn") in par
    # ckp less its 12 fF to clkp, which lies across the coupling MIM's plates
    assert w.total(t, "ckp", skip=par) * 1e15 == pytest.approx(3.5)
    assert w.total(t, "clkn", skip=par) * 1e15 == pytest.approx(4.5)


def test_no_subckt():
    with pytest.raises(w.WiringError):
        w.capacitors(".subckt other a b\n.ends other\n")
    with pytest.raises(w.WiringError):
        w.capacitors(".subckt cml23 a b\nC1 a b 1f\n")


def _rec(rtype, dtype, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), rtype, dtype) + payload


def _real8(x):
    """GDSII's eight-byte real, for the test's own file."""
    if x == 0:
        return b"\0" * 8
    exp = 64
    m = x
    while m >= 1:
        m /= 16
        exp += 1
    while m < 1 / 16:
        m *= 16
        exp -= 1
    return bytes([exp]) + int(m * (1 << 56)).to_bytes(7, "big")


def _gds(path):
    """A top cell 'cml23' with a 10 x 4 um box at the origin and a child (a 2 x 1 um box at
    (0, 0)-(2, 1)) placed at (20, 0), rotated 90 degrees and mirrored: units 1 nm."""
    def xy(pts):
        return _rec(0x10, 3, b"".join(struct.pack(">ii", x, y) for x, y in pts))

    def box(x1, y1, x2, y2):
        pts = [(x1, y1), (x2, y1), (x2, y2), (x1, y2), (x1, y1)]
        return _rec(0x08, 0) + _rec(0x0D, 2, struct.pack(">h", 1)) + _rec(0x0E, 2, struct.pack(">h", 0)) + xy(pts) + _rec(0x11, 0)

    def name(n):
        b = n.encode()
        return b + (b"\0" if len(b) % 2 else b"")

    data = _rec(0x00, 2, struct.pack(">h", 600)) + _rec(0x01, 2, b"\0" * 24) + _rec(0x02, 6, name("lib"))
    data += _rec(0x03, 5, _real8(1e-3) + _real8(1e-9))
    data += _rec(0x05, 2, b"\0" * 24) + _rec(0x06, 6, name("child")) + box(0, 0, 2000, 1000) + _rec(0x07, 0)
    data += _rec(0x05, 2, b"\0" * 24) + _rec(0x06, 6, name("cml23")) + box(0, 0, 10000, 4000)
    data += _rec(0x0A, 0) + _rec(0x12, 6, name("child")) + _rec(0x1A, 1, struct.pack(">H", 0x8000))
    data += _rec(0x1C, 5, _real8(90.0)) + xy([(20000, 0)]) + _rec(0x11, 0)
    data += _rec(0x07, 0) + _rec(0x04, 0)
    path.write_bytes(data)


def test_gds_bbox_and_area(tmp_path):
    gds = tmp_path / "t.gds"
    _gds(gds)
    # the child (0..2, 0..1) mirrored in x (y -> -y: 0..2, -1..0), then turned 90 degrees
    # ((x, y) -> (-y, x): 0..1, 0..2), then moved to (20, 0): 20..21, 0..2
    x1, y1, x2, y2 = w.gds_bbox(str(gds))
    assert (x1, y1, x2, y2) == pytest.approx((0.0, 0.0, 21.0, 4.0))
    assert w.area_um2(str(gds)) == pytest.approx(84.0)
    with pytest.raises(w.WiringError):
        w.gds_bbox(str(gds), top="nosuchcell")


def test_report_prints_the_figures(tmp_path):
    gds = tmp_path / "t.gds"
    _gds(gds)
    out = io.StringIO()
    w.report(str(CASE), str(gds), out=out)
    figs = {}
    for line in out.getvalue().splitlines():
        if line.startswith("#"):
            continue
        k, v = line.split(" = ")
        figs[k] = float(v)
    assert figs["wiring_clk_max_ff"] == pytest.approx(16.0)
    assert figs["wiring_f_max_ff"] == pytest.approx(8.0)
    assert figs["wiring_ckp_ff"] == pytest.approx(15.5)
    # s1: 0.5 (h1) + 6 (vss), now the largest once the MIMs' plate-to-plate parts are left out
    assert figs["wiring_clk_max_less_mim_ff"] == pytest.approx(6.5)
    assert figs["wiring_total_ff"] == pytest.approx(58.0)
    assert figs["layout_area_um2"] == pytest.approx(84.0)
