"""Tests of benches/parts/agree.py: the step figure on traces with known differences, a settling
run's folder read back with known phase errors, the model's trace and run checks (a stand-in
program for the model), and the model from the preset itself (model/lavssc_model_step.sv under
Verilator, at the three corners' parameter tables in tests/cases)."""
import os
import shutil
import stat
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT
from parts import agree, loop
from parts.vco import preset
from spice import BenchError

STEP = 0.5e-9
T = 1e-8


def response(n, a=-STEP, tau=12.0, ring=0.25):
    """A damped step response: n phase errors from a at cycle 0 toward 0."""
    k = np.arange(n)
    return a * np.exp(-k / tau) * np.cos(ring * k)


# ---- step_err ----

def test_step_err_known_difference_and_cycle():
    pe_t = response(40)
    pe_m = pe_t.copy()
    pe_m[7] += 30e-12           # 6 % of the step
    pe_m[21] -= 70e-12          # 14 %: the largest
    err, k = agree.step_err(pe_m, pe_t)
    assert err == pytest.approx(14.0, abs=1e-9)
    assert k == 21


def test_step_err_largest_picked_in_both_orders():
    base = response(30)
    a, b = base.copy(), base.copy()
    a[4] += 90e-12              # 18 %, early
    a[25] += 40e-12             # 8 %, late
    assert agree.step_err(a, base) == (pytest.approx(18.0), 4)
    c = base.copy()
    c[4] += 40e-12
    c[25] += 90e-12             # the larger one late
    assert agree.step_err(c, base) == (pytest.approx(18.0), 25)
    # model and transistors swapped: the same figure
    assert agree.step_err(base, a) == (pytest.approx(18.0), 4)
    assert agree.step_err(b, c) == (pytest.approx(18.0), 25)


def test_step_err_sign_swapped_trace_is_twice_its_peak():
    pe = response(30)
    err, k = agree.step_err(-pe, pe)
    assert err == pytest.approx(200.0)          # |(+0.5) - (-0.5)| ns over 0.5 ns
    assert k == 0
    # both traces negated: no difference
    assert agree.step_err(-pe, -pe) == (0.0, 0)


def test_step_err_one_cycle_shift():
    pe = response(41)
    a, b = pe[1:], pe[:-1]      # the model one cycle ahead
    err, k = agree.step_err(a, b)
    want = np.abs(np.diff(pe))
    assert err == pytest.approx(100 * want.max() / STEP)
    assert k == int(np.argmax(want))
    assert err > 5              # a shift of one cycle is not hidden


def test_step_err_is_relative_to_the_step():
    pe = response(20)
    m = pe + 100e-12
    assert agree.step_err(m, pe)[0] == pytest.approx(20.0)
    assert agree.step_err(m, pe, step=1e-9)[0] == pytest.approx(10.0)


@pytest.mark.parametrize("a,b", [
    (np.zeros(10), np.zeros(9)),
    (np.zeros(0), np.zeros(0)),
    (np.array([0.0, np.nan]), np.zeros(2)),
    (np.zeros(3), np.array([0.0, np.inf, 0.0])),
    (np.zeros((2, 2)), np.zeros((2, 2))),
])
def test_step_err_refuses_bad_traces(a, b):
    with pytest.raises(BenchError):
        agree.step_err(a, b)


def test_step_err_refuses_a_zero_step():
    with pytest.raises(BenchError):
        agree.step_err(np.zeros(3), np.zeros(3), step=0.0)


def test_whole_cycles():
    # windows centred on 60 + 10 k ns, half a period each side
    assert agree.whole_cycles(354e-9, 60e-9, 30) == 29
    assert agree.whole_cycles(355.001e-9, 60e-9, 30) == 30
    assert agree.whole_cycles(64e-9, 60e-9, 30) == 0


# ---- a settling run's folder ----

RX = 30e-12          # the receiver's delay in the synthetic run: ref at the PFD after the source


def write_settle(folder, pe, t_first=60e-9, t_end=354e-9, vdd=1.8):
    """A settling run's folder: the deck and log of tests/cases/agree, and a waveform with ref
    at the PFD at t_first + RX + k T and div at that plus pe[k] (20 ps linear edges)."""
    os.makedirs(folder, exist_ok=True)
    for f in ("settle.sp", "settle.log"):
        shutil.copy(os.path.join(CASES, "agree", f), os.path.join(folder, f))
    ref_e = t_first + RX + T * np.arange(-1, len(pe))
    div_e = ref_e[1:] + pe
    div_e = np.concatenate([[ref_e[0] - STEP], div_e])

    def wave(edges, t):
        y = np.zeros_like(t)
        for e in edges:          # each a 20 ps ramp up, high for 3 ns
            y = np.maximum(y, np.clip((t - (e - 10e-12)) / 20e-12, 0, 1)
                           * np.clip(((e + 3e-9) - t) / 20e-12, 0, 1))
        return vdd * y
    pts = [0.0, t_end]
    for e in np.concatenate([ref_e, div_e]):
        pts += [e - 10e-12, e + 10e-12, e + 3e-9 - 20e-12, e + 3e-9]
    t = np.unique(np.clip(pts, 0, t_end))
    cols = {"ref": wave(ref_e, t), "div": wave(div_e, t)}
    names = ["time"] + [f"v({n})" for n in loop.VECS]
    data = np.column_stack([t] + [cols.get(n, np.zeros_like(t)) for n in loop.VECS])
    np.savetxt(os.path.join(folder, "settle.txt"), data, header=" ".join(names), comments="")
    return t


def test_from_folder_reads_preset_and_phase_errors(tmp_path):
    pe = response(30) - RX * np.exp(-np.arange(30) / 12.0)
    write_settle(tmp_path / "settle", pe)
    st = agree.from_folder(str(tmp_path / "settle"))
    assert st["corner"] == "tt_025C_1v80"
    assert st["vdd"] == pytest.approx(1.8)
    assert st["band"] == 3
    assert st["vctrl0"] == pytest.approx(0.7913)
    assert st["t_first"] == pytest.approx(60e-9, abs=1e-18)
    assert st["whole"] == 29
    assert st["pe"] == pytest.approx(pe, abs=1e-15)


@pytest.mark.parametrize("drop", ["settle.sp", "settle.log", "settle.txt"])
def test_from_folder_fails_on_a_missing_file(tmp_path, drop):
    write_settle(tmp_path / "settle", response(30))
    os.remove(tmp_path / "settle" / drop)
    with pytest.raises(BenchError):
        agree.from_folder(str(tmp_path / "settle"))


@pytest.mark.parametrize("old,new", [
    (".ic v(vcp)=0.791300 v(vctrl)=0.791300", ".ic v(vcp)=0.791300 v(vctrl)=0.80"),
    (".ic v(vcp)=0.791300 v(vctrl)=0.791300", ""),
    ("let tn = 6.500000000000e-08", ""),
    ("Vb2 b2 0 0", "Vb2 b2 0 1.2"),
    ("* lavssc settle at tt_025C_1v80", "* settle"),
])
def test_from_folder_fails_on_a_garbled_deck(tmp_path, old, new):
    write_settle(tmp_path / "settle", response(30))
    sp = tmp_path / "settle" / "settle.sp"
    text = sp.read_text()
    assert old in text
    sp.write_text(text.replace(old, new))
    with pytest.raises(BenchError):
        agree.from_folder(str(tmp_path / "settle"))


def test_from_folder_fails_without_the_cycle_count(tmp_path):
    write_settle(tmp_path / "settle", response(30))
    (tmp_path / "settle" / "settle.log").write_text("settle_cycle_q 1 -1e-13\n")
    with pytest.raises(BenchError):
        agree.from_folder(str(tmp_path / "settle"))


def test_from_folder_fails_when_the_waveform_ends_early(tmp_path):
    write_settle(tmp_path / "settle", response(30), t_end=340e-9)   # cycle 30 missing
    with pytest.raises(BenchError):
        agree.from_folder(str(tmp_path / "settle"))


# ---- the model's trace and run checks, with a stand-in program ----

def test_read_trace(tmp_path):
    p = tmp_path / "tr.txt"
    p.write_text("d 1.0e-9\nr 1.5e-9 0.79 0.75\nd 1.1e-8\nr 1.15e-8 0.78 0.74\n")
    r, d = agree.read_trace(str(p))
    assert r[:, 0] == pytest.approx([1.5e-9, 1.15e-8])
    assert r[:, 1] == pytest.approx([0.79, 0.78])
    assert d == pytest.approx([1.0e-9, 1.1e-8])


@pytest.mark.parametrize("text", [
    "r 1.5e-9 0.79 0.75\nd 1.0e-9\nr 1.15e-8 0.78\nd 1.1e-8\n",         # a short line
    "r 1.5e-9 0.79 0.75\nd 1.0e-9\nr 1.15e-8 0.78 x\nd 1.1e-8\n",       # not a number
    "r 1.5e-9 0.79 0.75\nd 1.0e-9\nq 1.15e-8\nd 1.1e-8\n",              # an unknown line
    "r 1.5e-9 0.79 0.75\nd 1.0e-9\n",                                   # too few edges
    "r 1.5e-9 0.79 0.75\nd 1.0e-9\nr 1.0e-9 0.78 0.74\nd 1.1e-8\n",     # out of order
])
def test_read_trace_refuses_garbled_traces(tmp_path, text):
    p = tmp_path / "tr.txt"
    p.write_text(text)
    with pytest.raises(BenchError):
        agree.read_trace(str(p))


def test_read_trace_refuses_a_missing_file(tmp_path):
    with pytest.raises(BenchError):
        agree.read_trace(str(tmp_path / "none.txt"))


def fake_model(tmp_path, pe_first, band=3, first_ref=1.2025e-6, print_band=True, rc=0):
    """A stand-in for Vlavssc_model_step: prints the figures and writes a trace whose first
    compared ref edge has div pe_first from it, then div 1 ps later each cycle."""
    lines = [f"d {first_ref + pe_first + k * (T + 1e-12):.15e}\nr {first_ref + k * T:.15e} 0.79 0.75"
             for k in range(12)]
    trace_body = "\n".join(lines) + "\n"
    prog = tmp_path / "fake_model"
    figs = [f"release_t = {first_ref - T:.15e}", f"first_ref_t = {first_ref:.15e}",
            "preset_vctrl_v = 0.7913"] + ([f"preset_band = {band}"] if print_band else [])
    prog.write_text("#!/usr/bin/env python3\nimport sys\n"
                    "tr = [a.split('=', 1)[1] for a in sys.argv if a.startswith('+trace=')][0]\n"
                    f"open(tr, 'w').write({trace_body!r})\n"
                    f"print({chr(10).join(figs)!r})\nsys.exit({rc})\n")
    prog.chmod(prog.stat().st_mode | stat.S_IEXEC)
    return str(prog)


def test_run_step_takes_the_stand_in(tmp_path):
    exe = fake_model(tmp_path, -500e-12)
    r, pe, vc, figs = agree.run_step(exe, "p.txt", 3, 0.7913, -500e-12, 10, str(tmp_path / "s.txt"))
    assert len(pe) == 10
    assert pe[0] == pytest.approx(-500e-12, abs=1e-16)
    assert pe[5] == pytest.approx(-495e-12, abs=1e-16)


def test_run_step_fails_when_the_first_error_is_not_the_step(tmp_path):
    exe = fake_model(tmp_path, -499.5e-12)         # 0.5 ps off, over FIRST_TOL
    with pytest.raises(BenchError, match="first phase error"):
        agree.run_step(exe, "p.txt", 3, 0.7913, -500e-12, 10, str(tmp_path / "s.txt"))


@pytest.mark.parametrize("kw", [{"band": 4}, {"print_band": False}, {"rc": 1}])
def test_run_step_fails_on_a_wrong_or_failed_run(tmp_path, kw):
    exe = fake_model(tmp_path, -500e-12, **kw)
    with pytest.raises(BenchError):
        agree.run_step(exe, "p.txt", 3, 0.7913, -500e-12, 10, str(tmp_path / "s.txt"))


def test_run_step_fails_when_the_trace_is_short(tmp_path):
    exe = fake_model(tmp_path, -500e-12)
    with pytest.raises(BenchError, match="ref edges"):
        agree.run_step(exe, "p.txt", 3, 0.7913, -500e-12, 40, str(tmp_path / "s.txt"))


# ---- the model from the preset (Verilator) ----

@pytest.fixture(scope="module")
def step_exe(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed: the model's step run cannot be built")
    return agree.build(str(tmp_path_factory.mktemp("step_obj")), cflags="-O0")


def preset_of(params_path, f=2.4e9):
    table = {}
    for line in open(params_path):
        tok = line.split()
        if tok and tok[0] == "vco":
            table.setdefault(int(tok[1]), []).append((float(tok[2]), float(tok[3])))
    return preset({b: sorted(p) for b, p in table.items()}, f)


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89"])
@pytest.mark.parametrize("pe0", [-500e-12, -537.5e-12])
def test_model_from_preset_starts_with_the_step(step_exe, tmp_path, corner, pe0):
    params = os.path.join(CASES, f"model_params_{corner}.txt")
    band, v = preset_of(params)
    r, pe, vc, figs = agree.run_step(step_exe, params, band, v, pe0, 60, str(tmp_path / "s.txt"))
    assert abs(pe[0] - pe0) <= agree.FIRST_TOL
    assert figs["first_ref_t"] - figs["release_t"] == pytest.approx(T, abs=1e-15)
    # div early: the pump pulls vctrl down, the VCO slows and the error shrinks toward zero
    assert vc[1] < v and vc[5] < vc[1]
    assert pe[0] < pe[3] < pe[8] < 0
    assert abs(pe[-1]) < 0.2 * abs(pe0)


def test_model_from_preset_refuses_a_late_div(step_exe, tmp_path):
    params = os.path.join(CASES, "model_params_tt_025C_1v80.txt")
    band, v = preset_of(params)
    with pytest.raises(BenchError):
        agree.run_step(step_exe, params, band, v, +100e-12, 20, str(tmp_path / "s.txt"))


def test_model_from_preset_refuses_a_missing_parameter(step_exe, tmp_path):
    src = os.path.join(CASES, "model_params_tt_025C_1v80.txt")
    band, v = preset_of(src)
    bad = tmp_path / "p.txt"
    bad.write_text("".join(l for l in open(src) if not l.startswith("t_mmd ")))
    with pytest.raises(BenchError):
        agree.run_step(step_exe, str(bad), band, v, -500e-12, 20, str(tmp_path / "s.txt"))


# ---- the phase margin over the lock range ----

def params_variant(tmp_path, edit):
    src = os.path.join(CASES, "model_params_tt_025C_1v80.txt")
    out = tmp_path / "p.txt"
    out.write_text("".join(edit(l) for l in open(src)))
    return str(out)


def test_margin_over_range_at_tt():
    pm, band, v, fc, load = agree.margin_over_range(os.path.join(CASES, "model_params_tt_025C_1v80.txt"))
    assert 55 < pm < 70 and 0.7e6 < fc < 1.4e6
    assert band in range(8) and 0.4 <= v <= 1.3
    assert 1.0e-12 < load < 3.0e-12


def test_margin_over_range_takes_the_largest_load(tmp_path):
    # a load of 20 pF at 1.3 V (linear from vdd/2): the worst point moves to the top of the range
    path = params_variant(tmp_path, lambda l: "cvar_1v3 2e-11\n" if l.startswith("cvar_1v3 ") else l)
    pm, band, v, fc, load = agree.margin_over_range(path)
    assert v == pytest.approx(1.3)
    assert load == pytest.approx(2e-11)
    pm0 = agree.margin_over_range(os.path.join(CASES, "model_params_tt_025C_1v80.txt"))[0]
    assert pm < pm0 - 5


def test_margin_over_range_leaves_out_points_outside_the_lock_range(tmp_path):
    # the same load, but every band's 1.3 V point moved to 2.50 GHz: those points are not judged
    def edit(l):
        tok = l.split()
        if l.startswith("cvar_1v3 "):
            return "cvar_1v3 2e-11\n"
        if tok and tok[0] == "vco" and tok[2] == "1.3000":
            return f"vco {tok[1]} 1.3000 2.500000e+09\n"
        return l
    pm, band, v, fc, load = agree.margin_over_range(params_variant(tmp_path, edit))
    assert v < 1.3


def test_margin_over_range_fails_without_a_point_in_range(tmp_path):
    path = params_variant(tmp_path, lambda l: (f"vco {l.split()[1]} {l.split()[2]} 2.000000e+09\n"
                                                if l.startswith("vco ") else l))
    with pytest.raises(BenchError):
        agree.margin_over_range(path)


# ---- the parameter file from the decks' figures ----

def deck_figures(r_cal=40.0, cv04=2.2, cv13=1.3):
    """Figures of the decks that params() reads, with known answers."""
    pump = {f"iup{k}": 190e-6 * (1 + 0.01 * (k - 3)) for k in range(7)}
    pump.update({f"idn{k}": -188e-6 * (1 - 0.01 * (k - 3)) for k in range(7)})
    # k = 7: code 01 at vdd/2; 8, 9, 10: codes 00, 10, 11
    for k, (u, d) in zip(range(7, 11), ((190e-6, 188e-6), (140e-6, 139e-6), (240e-6, 238e-6),
                                        (290e-6, 287e-6))):
        pump[f"iup{k}"], pump[f"idn{k}"] = u, -d
    return {
        "model_lpf": {"xr1_val": 8.5e3, "xc1_val": 150e-12, "xc2_val": 1.5e-12,
                      "xr3_val": 1.5e3, "xc3_val": 2.4e-12},
        "pump_dc": pump,
        "pump_pfd": {"tu_r": 1.00e-9, "td_r": 1.02e-9, "tu_f": 1.25e-9, "td_f": 1.26e-9,
                     "refd_d": 1.5e-9, "divd_d": 1.52e-9},
        "model_dz": {f"q{j}": (1e-15 * o if abs(o) > 5 else (-1e-16 if o > 0 else 1e-16))
                     for j, o in enumerate([0, 2, -2, 5, -5, 10, -10, 20, -20, 50, -50, 200, -200])},
        "vco_cvar_0v4": {"v0v4_cvar_ff": cv04 * 1e3, "v0v4_drift_r": 0.2},
        "vco_cvar_1v3": {"v1v3_cvar_ff": cv13 * 1e3, "v1v3_drift_r": 0.2},
        "cal_rout": {"vpre": 0.9, "vend": 0.9 + r_cal * 50e-6},
    }


def vco_figures():
    table = {b: [(round(0.4 + 0.1 * k, 2), 2.45e9 - 0.027e9 * b + 0.1e9 * 0.1 * k) for k in range(10)]
             for b in range(8)}
    return {"table": table, "vco_cvar_ff": 1770.0}


def test_params_file_holds_the_decks_figures(ctx, monkeypatch):
    monkeypatch.setattr(agree.model, "mmd_delay", lambda c, fin: 0.42e-9)
    path = agree.params(ctx, vco_figures(), deck_figures(), 2.4e9)
    from loop_gain import read_params
    p = read_params(path)
    assert open(path).readline().startswith("# lavssc model parameters, written by benches/parts/agree.py")
    assert p["r1"] == 8.5e3 and p["c3"] == 2.4e-12
    assert p["r_cal"] == pytest.approx(40.0)
    assert p["cvar_0v4"] == pytest.approx(2.2e-12) and p["cvar_1v3"] == pytest.approx(1.3e-12)
    assert p["cvar_mid"] == pytest.approx(1.77e-12)
    assert p["i_up_01"] == pytest.approx(190e-6) and p["i_dn_01"] == pytest.approx(188e-6)
    assert p["i_up_00"] == pytest.approx(140e-6) and p["i_dn_11"] == pytest.approx(287e-6)
    assert p["t_rst"] == pytest.approx(0.23e-9)          # 1.25 - 1.02 ns
    assert p["t_refd"] == pytest.approx(1.5e-9) and p["t_divd"] == pytest.approx(1.52e-9)
    assert p["t_dz"] == pytest.approx(10e-12)            # the charge has the offset's sign from 10 ps
    assert p["t_mmd"] == pytest.approx(0.42e-9)
    assert len(p["pump"]) == 8 and len(p["vco"]) == 8


def test_params_refuses_a_load_that_is_not_one(ctx, monkeypatch):
    monkeypatch.setattr(agree.model, "mmd_delay", lambda c, fin: 0.42e-9)
    with pytest.raises(BenchError):
        agree.params(ctx, vco_figures(), deck_figures(cv04=-1.0), 2.4e9)
    with pytest.raises(BenchError):
        agree.params(ctx, vco_figures(), deck_figures(r_cal=-10.0), 2.4e9)
    bad = deck_figures()
    del bad["pump_pfd"]["tu_f"]
    with pytest.raises(KeyError):
        agree.params(ctx, vco_figures(), bad, 2.4e9)


def test_run_jobs_in_order_and_stopped(ctx, monkeypatch):
    seen = []
    monkeypatch.setattr(agree, "run_deck", lambda c, n, b, e, extra_includes=(): seen.append(n) or {n: 1})
    import threading
    jobs = [("a", "", [], ()), ("b", "", [], ())]
    assert agree.run_jobs(ctx, jobs) == {"a": {"a": 1}, "b": {"b": 1}}
    assert seen == ["a", "b"]
    stop = threading.Event()
    stop.set()
    with pytest.raises(BenchError):
        agree.run_jobs(ctx, jobs, stop)


def test_params_decks_wait_for_after(ctx, monkeypatch):
    import threading
    called = threading.Event()
    monkeypatch.setattr(agree, "param_jobs", lambda c, v: ([("a", "", [], ())], 2.4e9))
    monkeypatch.setattr(agree, "build", lambda obj, cflags=None: "exe")
    monkeypatch.setattr(agree, "run_jobs", lambda c, jobs, stop=None: called.set() or {"a": {}})
    p = agree.Params(ctx, {}, start=False)
    assert not called.wait(0.3)                # the decks wait for after()
    assert p.after(42) == 42
    assert called.wait(5)
    p.th.join(5)
    assert p.res["exe"] == "exe" and p.res["decks"] == {"a": {}}


def test_params_stopped_before_its_decks(ctx, monkeypatch):
    seen = []
    monkeypatch.setattr(agree, "param_jobs", lambda c, v: ([("a", "", [], ())], 2.4e9))
    monkeypatch.setattr(agree, "build", lambda obj, cflags=None: "exe")
    monkeypatch.setattr(agree, "run_deck", lambda *a, **k: seen.append(a) or {})
    p = agree.Params(ctx, {}, start=False)
    p._end()                                   # the bench ends (a run failed): no deck starts
    assert seen == [] and isinstance(p.res["error"], BenchError)
