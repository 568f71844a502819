"""Tests of benches/parts/noise.py: the kicks' schedule, the VCO cell brought out with its inner
nodes, the cycle's bias points, the ISF from a record of the deck's form, the frozen-bias deck's
analyses, the VCO's budget from .noise files, and the inputs that must stop the part. (ngspice is
not run here.)"""
import math
import os

import numpy as np
import pytest

import noise_budget as nb
from parts import noise
from spice import BenchError

F0 = 2.4e9


def test_kick_schedule_spacing_and_phases():
    k = noise.kick_schedule(10e-9, 1 / F0)
    assert len(k) == 3 * noise.N_PH
    t = np.array([x for x, _ in k])
    assert np.diff(t) * F0 == pytest.approx([noise.M_KICK + 1 / noise.N_PH] * (len(t) - 1))
    for n, node in enumerate(noise.NODES):
        ph = sorted(((x - 10e-9) * F0) % 1 for x, m in k if m == node)
        assert ph == pytest.approx([j / noise.N_PH for j in range(noise.N_PH)], abs=1e-9)
        assert [m for _, m in k[n * noise.N_PH:(n + 1) * noise.N_PH]] == [node] * noise.N_PH


def test_isf_deck_counts_cycles():
    job, kicks, T, t_push = noise.isf_deck(3, 0.72, F0)
    name, body, expect, inc = job
    assert name == "noise_isf" and T == pytest.approx(1 / F0)
    assert t_push == pytest.approx(kicks[-1][0] + (noise.M_KICK + 1) * T)
    assert f"tran {T / noise.STEPS:.4e} {t_push + noise.N_PUSH * T:.6e} 0 {T / noise.STEPS:.4e}" in body
    for node in noise.NODES:
        assert f"Ik{node} 0 {node} pwl(" in body
    # each kick a triangle of Q_KICK: peak x half base
    line = next(l for l in body.splitlines() if l.startswith("Ikoutp"))
    peak = float(line.split()[5])
    assert peak * noise.W_KICK == pytest.approx(noise.Q_KICK)


NETLIST = """* cells
.subckt vco vdd vss ib vctrl b0 b1 b2 ct outp outn
Xa outp gp_a sky130_fd_pr__cap_mim_m3_1 w=20 l=20
{more}
.ends vco
.subckt other a b
R1 a b 1
.ends other
"""


def _netlist(tmp_path, drop=None, ports=None):
    nodes = [n for n in noise.HELD if n != drop]
    more = "\n".join(f"R{n} {n} vss 1" for n in nodes)
    text = NETLIST.format(more=more)
    if ports:
        text = text.replace("vdd vss ib vctrl b0 b1 b2 ct outp outn", ports)
    p = tmp_path / "cells.spice"
    p.write_text(text)
    return str(p)


def test_vco_cell_brings_out_the_inner_nodes(ctx, tmp_path):
    ctx.netlist = _netlist(tmp_path)
    text = noise.vco_cell(ctx)
    first = text.splitlines()[0].split()
    assert first[:2] == [".subckt", "vco_nz"]
    assert first[2:] == ["vdd", "vss", "ib", "vctrl", "b0", "b1", "b2", "ct", "outp", "outn"] + noise.HELD
    assert "R1 a b 1" not in text and text.rstrip().endswith(".ends vco_nz")


def test_vco_cell_refuses_a_missing_node_or_other_ports(ctx, tmp_path):
    ctx.netlist = _netlist(tmp_path, drop="gn_c")
    with pytest.raises(BenchError):
        noise.vco_cell(ctx)
    ctx.netlist = _netlist(tmp_path, ports="vdd vss ib vctrl b0 b1 b2 outp outn ct")
    with pytest.raises(BenchError):
        noise.vco_cell(ctx)
    (tmp_path / "none.spice").write_text("* nothing\n")
    ctx.netlist = str(tmp_path / "none.spice")
    with pytest.raises(BenchError):
        noise.vco_cell(ctx)


def record(kicks, q, n_cycles, h=lambda th: 0.4e12 * np.cos(th), pts=60):
    """The deck's wrdata form: time, outp, outn, ct, then the held nodes; vd a sine whose phase
    steps by h(theta) q at each kick; ct at twice the frequency; each held node its index."""
    t = np.arange(n_cycles * pts) / (F0 * pts) + 0.13 / F0
    phi = 2 * math.pi * F0 * t
    acc = 0.0
    for tau in kicks:
        step = h((2 * math.pi * F0 * tau + acc) % (2 * math.pi)) * q
        phi[t >= tau] += step
        acc += step
    vd = 0.4 * np.sin(phi)
    cols = [t, 0.7 + vd / 2, 0.7 - vd / 2, 1.0 + 0.1 * np.cos(2 * phi)]
    cols += [np.full_like(t, 0.01 * k) for k in range(len(noise.HELD))]
    return np.column_stack(cols)


def test_isf_of_a_record_of_the_deck_form():
    T = 1 / F0
    kicks = noise.kick_schedule(160 * T + 0.01 * T, T)
    rec = record([t for t, _ in kicks], noise.Q_KICK, 160 + 48 * 15 + 40)
    coefs, pts, per = noise.isf(rec, kicks)
    assert per == pytest.approx(T, rel=1e-6)
    for x in noise.NODES:                       # the same h at every node in this record
        assert coefs[x][1] == pytest.approx(0.4e12, rel=0.01)
        assert abs(coefs[x][0]) < 0.005e12 and abs(coefs[x][2]) < 0.005e12
        assert len(pts[x]) == noise.N_PH


def test_op_points_sample_the_cycle_before_the_kicks(ctx):
    T = 1 / F0
    kicks = noise.kick_schedule(160 * T + 0.01 * T, T)
    rec = record([t for t, _ in kicks], noise.Q_KICK, 160 + 48 * 15 + 40)
    ops, th = noise.op_points(ctx, rec, kicks, T)
    assert th == pytest.approx(2 * math.pi * np.arange(noise.N_OP) / noise.N_OP)
    # vd = 0.4 sin(theta) from the rising zero crossing
    assert ops["outp"] - ops["outn"] == pytest.approx(0.4 * np.sin(th), abs=2e-3)
    assert ops["ct"] == pytest.approx(1.0 + 0.1 * np.cos(2 * th), abs=2e-3)
    assert ops[noise.HELD[3]] == pytest.approx(np.full(noise.N_OP, 0.03))
    with pytest.raises(BenchError):             # the table's period is 5 % off
        noise.op_points(ctx, rec, kicks, 1.05 * T)
    with pytest.raises(BenchError):             # no whole cycle before the kicks
        noise.op_points(ctx, rec, [(rec[100, 0], "outp")], T)


def _kg():
    return {g: 1e6 * (k + 1) for k, g in enumerate(noise.GATES)}


def test_noise_vco_deck_analyses(ctx, tmp_path):
    ctx.netlist = _netlist(tmp_path)
    ops = {n: np.linspace(0.1, 0.9, noise.N_OP) for n in ["outp", "outn", "ct"] + noise.HELD}
    h = {x: np.linspace(-1e11, 1e11, noise.N_OP) for x in noise.NODES}
    (name, body, expect, inc), files = noise.noise_vco_deck(ctx, 3, 0.72, F0, ops, h, _kg())
    assert name == "noise_vco" and expect == ["noise_vco_runs"]
    assert len(files) == 4 * noise.N_OP
    assert f'echo "noise_vco_runs = {4 * noise.N_OP}"' in body
    # each analysis writes the spectrum plot that it made (two plots an analysis)
    lines = body.splitlines()
    for a, (key, fn, npts) in enumerate(files):
        k = lines.index(f"wrdata {fn} all")
        assert lines[k - 1] == f"setplot noise{2 * a + 1}"
        assert lines[k - 2].startswith("noise v(")
    assert "alter vkp dc = -1.000000e+11" in body
    assert "klu" not in body.lower()


def _write(path, freqs, devs):
    names = ["frequency", "frequency", "inoise_spectrum"] + [f"onoise.{d}" for d in devs] + ["onoise_spectrum"]
    with open(path, "w") as f:
        f.write(" " + " ".join(names) + "\n")
        for k, fr in enumerate(freqs):
            vals = [devs[d][k] for d in devs]
            tot = math.sqrt(sum(v * v for v in vals))
            f.write(" " + " ".join(f"{x:.8e}" for x in [fr, fr, 0.0] + vals + [tot]) + "\n")


def test_vco_budget_from_noise_files(ctx, tmp_path):
    # one pair device: white 1e-11 A/rtHz of weighted output at f0 at every bias point, and at
    # low frequency a flicker excess (total current) of 3e-11 A/rtHz at every frequency;
    # pushing 0.05 rad/pC; the gates: 0.1 Hz/rtHz of frequency noise, varactor bias
    os.makedirs(tmp_path / "noise_vco", exist_ok=True)
    ctx.dir = str(tmp_path)
    fl = np.logspace(5, 8, 16)
    f0 = [F0, 1.001 * F0]
    pair, gate = "m.xvco.xm1.msky130_fd_pr__nfet_01v8", "r.xvco.xrbpa.x0.rbody"
    files = []
    for j in range(noise.N_OP):
        for key, fr, vals in (("w", f0, {pair: [1e-11] * 2, gate: [0.0] * 2}),
                              ("hf_t", f0, {pair: [2e-11] * 2, gate: [0.0] * 2}),
                              ("lf_t", fl, {pair: [math.sqrt(4e-22 + 9e-22)] * 16, gate: [0.0] * 16}),
                              ("fm", fl, {pair: [0.0] * 16, gate: [0.1] * 16})):
            fn = f"{key}_{j}.txt"
            _write(tmp_path / "noise_vco" / fn, fr, vals)
            files.append(((key, j), fn, len(fr)))
    f = np.array([1e6, 1e7])
    out = noise.vco_budget(ctx, files, 0.05e12, f)
    want_pair = (1e-22 + (0.05e12) ** 2 * 9e-22) / (2 * (2 * math.pi * f) ** 2)
    assert out["pair"] == pytest.approx(want_pair, rel=1e-6)
    assert out["varactor bias"] == pytest.approx(0.01 / (2 * f ** 2), rel=1e-6)
    assert not out["coil"].any()


def test_vco_budget_refuses_an_unknown_device_or_a_missing_file(ctx, tmp_path):
    os.makedirs(tmp_path / "noise_vco", exist_ok=True)
    ctx.dir = str(tmp_path)
    _write(tmp_path / "noise_vco" / "w_0.txt", [F0, 1.001 * F0], {"m.xother.xq1.m": [1e-11] * 2})
    with pytest.raises(BenchError):
        noise.vco_budget(ctx, [(("w", 0), "w_0.txt", 2)], 0.05e12, np.array([1e6]))
    with pytest.raises(BenchError):
        noise.vco_budget(ctx, [(("w", 0), "none.txt", 2)], 0.05e12, np.array([1e6]))


def test_the_part_needs_the_vco_and_model_parts(ctx):
    with pytest.raises(BenchError):
        noise.measure(ctx, {"vco": {"table": {}, "preset_band": 3, "preset_vctrl_v": 0.7}})
    with pytest.raises(BenchError):
        noise.measure(ctx, {"vco": {"table": {}}, "model": {"params": "x", "band": 3, "vctrl": 0.7}})


def test_read_cv_of_a_ramp(tmp_path):
    t = np.linspace(0, noise.CV_T, 2001)
    v = noise.CV_V0 + (noise.CV_V1 - noise.CV_V0) * t / noise.CV_T
    c = 3e-15 + 1e-15 * np.tanh((v - 0.3) / 0.1)
    p = tmp_path / "cv.txt"
    np.savetxt(p, np.column_stack([t, c]))
    cu, dcu = noise.read_cv(str(p))
    assert cu(0.3) == pytest.approx(3e-15, rel=1e-3)
    assert dcu(0.3) == pytest.approx(1e-14, rel=0.02)          # 1 fF / 0.1 V at the step
    np.savetxt(p, np.column_stack([t, -c]))
    with pytest.raises(BenchError):
        noise.read_cv(str(p))
    p.write_text("1.0 0.0\n")
    with pytest.raises(BenchError):
        noise.read_cv(str(p))
    with pytest.raises(BenchError):
        noise.read_cv(str(tmp_path / "none.txt"))
