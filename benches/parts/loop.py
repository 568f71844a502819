"""loop: the closed loop from preset codes with a phase error, then ten cycles on transistors alone.

Two runs at every corner (architecture: the loop bench; R-1, R-4):

1. The settling run. Every loop block on transistors (bias, pfd, cp, lpf, vco with its coil, the
   MMD), the output path (buffer, corrector, their loads) left out, the MASH (rtl/mash11.sv) in
   d_cosim under Icarus with spread off: N = 24 exactly, accumulators clear. Band and vctrl from the
   corner's VCO bench for 2.400 GHz (parts.vco.preset), the filter's nodes at that vctrl (.ic). A
   first short run with the PFD held off (en = 0) measures the VCO in the loop, with its real loads;
   where that is more than PRESET_TOL_HZ off 2.400 GHz, vctrl is moved by the table's slope and the
   first run repeats (PRESET_TRIES runs at most). The last first run gives div's edges; the settling
   run puts ref's edge PHASE_STEP after a div edge, so the first comparison starts with div 0.5 ns
   early, and releases en one and a half reference cycles before (the PFD retimes en on a ref edge,
   DR-3). It runs by count of reference cycles (R-11), never to a fixed time: ngspice stops at the
   end of every reference cycle (stop when, resume, in the deck's .control), integrates the pump's
   net charge through Vicp over that cycle (one reference period centred on the source's ref edge)
   and goes on until that charge has stayed within SETTLE_Q_FC for SETTLE_RUN consecutive cycles,
   or SETTLE_MOST cycles have run. One run that pauses and resumes keeps every node and the
   integrator's history exactly; runs in chunks would restart from written node voltages, which
   loses the charge state of the kit varactors and of the XSPICE gates and adds a start-up at
   every chunk. The bench then recomputes every cycle's charge from the written waveform and
   judges the loop over those 20 cycles (settle_cycles: cycles from the first comparison to the
   end of the 20).
   ref comes from an ideal source (20 ps ramps, idling at its mean before its first edge: the
   receiver is AC-coupled) through a source impedance and a pad load (REF_RS, REF_CPAD) into pll's
   ref pin; the PFD sees the receiver's output (circuits/refrx.spice), and the phase error is
   measured at the PFD's two inputs (that output and div).
   Where the settling run on transistors took over 30 minutes in CI, the corner's FORM is "twins":
   the behavioural VCO and MMD (behav/) fitted to that corner's VCO bench, around the transistor
   bias, pfd, cp and lpf; each fitted figure is printed. FORM is fixed here per corner, with the
   times that decided it in the bench run-time record; it is never chosen at run time. The twins
   work in the phase domain (R-21): the VCO twin gives its phase in cycles, not a 2.4 GHz
   waveform, and the MMD twin makes f3's edges where that phase reaches the modulus boundary,
   through the transistor MMD's own output stage, so that the time step follows the PFD's,
   pump's and output stage's edges (largest step TWIN_TMAX).

2. The ten transistor cycles. Everything on transistors, the output path in, the MASH spreading at
   fraction FRAC_CYC (0.94: mean ratio 23.94), its first cycle at FRAC_LOAD so that every modulus
   22..25 occurs in the ten cycles judged (see FRAC_LOAD). Started in lock:
   band and vctrl from the settling run's end, moved to 2.394 GHz by the VCO table's slope (Kvco,
   printed) at that point; a first run with the PFD held off measures the VCO in this deck (the output
   buffer loads the tank) and moves vctrl once more where it is off by more than PRESET_TOL_HZ; then
   ref is aligned to a div edge (zero phase error at the first comparison) and the PFD released.
   The ten reference cycles from the first comparison on are judged.

Figures (phase error = div's rising edge minus the rising edge of ref at the PFD's input nearest
it, both at vdd/2; div late > 0):
  settle_settled  settling run: the charge per reference cycle stayed within SETTLE_Q_FC (0.2 fC)
                  for SETTLE_RUN (20) consecutive cycles within SETTLE_MOST cycles; 0 is a failure
  settle_cycles   settling run: reference cycles from the first comparison to the end of those 20
                  (the cycles run, when not settled); settle_last_q_fc the last cycle's charge
  settle_locked   settling run, over those 20 cycles: every ref edge has exactly one div edge
                  within half a period, |phase error| <= LOCK_BOUND_PS (50 ps), and settled
  phase_err_ps    settling run: largest |phase error| over those 20 cycles
  twin_div_rise_ps, cycles_div_rise_ps  div's 20-80 % rise time, median over the run's edges,
                  out of the twin MMD and the transistor MMD (both through the same output stage)
  cycles_held     ten cycles: every ref edge has exactly one div edge within half a period, and
                  every phase error within cycles_hold_bound_ps of the ten errors' mean
                  (cycles_max_dev_ps; the mean stands for where a constant ratio would put div's
                  edge): the MASH's reach (1.5 VCO periods at the ten cycles' frequency: a MASH 1-1
                  moves div's edge by at most that from there) plus HOLD_MARGIN_PS (R-12)
  count_ok        ten cycles: each divider period spans 16 + p VCO rising crossings, p as the MASH
                  set it for that period (read on the p pins mid-period), and the ten hold all of
                  22..25 (cycles_moduli_seen); count_bad the misses
  sign_ok         ten cycles: in every cycle the pump's net charge through the probe Vicp (one
                  reference period centred on ref's edge) moves from its mean over the ten cycles
                  with the sign of the phase error's move from its mean (div later than on average:
                  more charge into the filter). In lock the mean charge balances leakage and the
                  static offset; the correction is the move about it (R-4). A cycle whose error is
                  within SIGN_FLOOR_PS (2 ps) of the mean is not judged; sign_judged counts the
                  judged cycles, and sign_ok needs all ten judged and right. sign_gain_ua: charge
                  against error, least squares (the pump's gain, near Icp)
  zero_charge_err_ps  settling run, spread off, over the 20 settled cycles: the mean phase error
                  less the mean charge per cycle over Icp (ICP_NOM), the error at which the pump's
                  net charge is zero at the loop's own operating point: the loop's static offset
                  at the PFD's inputs (R-10, R-20). Read there, not from the ten cycles: the
                  pump's charge against error is steeper within about 50 ps of zero than beyond
                  100 ps (failure note "cp: charge per cycle bends at large offsets"), the MASH
                  puts the ten cycles' errors hundreds of ps apart with at most one or two near
                  zero, and a line through them reads the bend as an offset that follows the
                  modulus pattern (failure note "loop: the static offset read from the ten
                  cycles' line followed the MASH's start"). settle_mean_err_ps and
                  settle_mean_q_fc are its two terms
  cycles_line_zero_err_ps  ten cycles: the error at which the least-squares line of charge against
                  error crosses zero charge (printed only: see zero_charge_err_ps)
  locked          1 only when settle_locked and cycles_held and count_ok
  power_mw        ten cycles: vdd times the supply current over the ten cycles, whole loop with
                  output buffer, corrector and loads
  settle_minutes, cycles_minutes, pre_minutes  wall times of the runs
  step_err_pct    the model from the settling run's preset and first phase error against that run
                  (benches/parts/agree.py, with its parameter decks beside the settling run)
The MASH's p lines reach the MMD as the logic's register drives them (R-15): the MASH under d_cosim
(tb/mash11_pd.sv) gives the p register's D input, kit flip-flops of sky130_fd_sc_hd clocked by div
register it, and a kit buffer drives each line and its wire load (P_CELLS).
LAVSSC_LOCK_FULL=1 (`make lock-full`, tt only): the settling run with the output path in, the whole
of pll.spice on transistors, its figures printed under the prefix full_, and no ten-cycle run.
The lock transient goes to DIR/loop/lock_<corner>.png, the ten cycles to DIR/cycles/cycles_<corner>.png.
"""
import os
import re
import subprocess
import sys
import threading
import time

import numpy as np

from spice import BenchError, run_deck, show

# The settling run's form at each corner, fixed (bench run-time record: the settling run's time at
# each corner in CI decides it; over 30 minutes takes "twins"). CI run 6 (commit 458ccbb) ran the
# settling run on transistors in 34.7 min at tt and 32.8 at ss, and at ff to 21:27 from a start
# after 20:47 (about 40): every corner now takes the twins. The ten cycles stay on transistors.
FORM = {"tt_025C_1v80": "twins", "ss_125C_1v71": "twins", "ff_n40C_1v89": "twins"}
TWINS = {"transistors": set(), "twins": {"vco", "mmd"}}
OUTPUT_NAMES = ("Xbuf", "Xdcc", "Cwbo", "Cwbob", "Clout", "Cloutb", "Cwcmp")

F_TARGET = 2.400e9       # settling run: N = 24, Hz
F_REF = 100e6            # reference, Hz
FRAC_CYC = round(0.94 * (1 << 24))   # ten cycles: MASH fraction, N = 23.94 on average
# ten cycles: the fraction for the MASH's first divider cycle after its reset, then FRAC_CYC. A
# MASH cleared by reset and run at 0.94 gives no 22 in its first 3,000 cycles (and at no fraction
# of the spread's 0.88 to 1 before its 26th cycle): this one cycle takes the accumulators to a
# state that a spreading MASH passes through, and then every 10 consecutive cycles that start in
# the first nine hold all of 22, 23, 24 and 25 (the pipelined MASH's equations, as
# benches/parts/div.py's mash11 counts them: its first ratio is the pipeline's fill, 24, and the
# windows starting in the first ten all hold the four). The MMD sees only moduli 22..25 throughout.
FRAC_LOAD = round(0.4605 * (1 << 24))
F_CYC = (23 + FRAC_CYC / (1 << 24)) * F_REF   # 2.394 GHz
ICP_CODE = 1             # icp1:icp0 = 01, 190 uA
PHASE_STEP = 0.5e-9      # settling run: div early by this at the first comparison, s
SETTLE_Q_FC = 0.2        # settled: net pump charge per reference cycle within this, fC (about 1 ps
                         # of correction at Icp 190 uA; R-11)
SETTLE_RUN = 20          # ... for this many consecutive reference cycles; judged over them
SETTLE_MOST = 800        # reference cycles at most after the first comparison: six time constants
                         # of the filter's R1 C1 zero (8.5 k x 150 pF = 1.275 us, 127.5 cycles),
                         # the loop's slowest settling term; the tail's charge per cycle, a few fC
                         # at 2 us in CI run 13, falls by e^-6 in that time, well under 0.2 fC
PRESET_TOL_HZ = 1.0e6    # the VCO in the loop within this of its target at the preset
PRESET_TRIES = 3         # first runs at most (a count, not a time)
STEPS_PER_VCO = 50       # largest time step: a VCO period over this (transistor VCO)
TWIN_TMAX = 200e-12       # largest time step with the twins, s: the VCO twin gives its phase, not
                         # its waveform (behav/vco.spice, R-21), and the MMD twin makes div's
                         # edge from that phase, so no step follows the VCO; the step control
                         # resolves the PFD's, pump's and output stage's edges, and between them
                         # the filter's nodes move over nanoseconds (bench run-time record, "The
                         # static offset and the phase-domain twins")
TANK_WIRES = ("Cwtp", "Cwtn")   # the tank's wire loads: left out with the VCO twin, as its coil is
T_PRE = 90e-9            # first run (PFD off), s: at ss_125C_1v71 the tank and divider give
                         # their first div edge only at about 22 ns (docs: failure note
                         # "loop: the first run's window was too short at ss")
T_PICK = 50e-9           # the first comparison uses the first div edge after this
PRE_REF_TD = 5e-9        # first run: ref's first rising edge (the PFD stays off, en = 0); the
                         # ten cycles read the receiver's delay from its last 40 ns
P_DELAY = 0.5e-9         # the MASH's p register input (tb/mash11_pd.sv under d_cosim) changes this
                         # long after div's edge, s: about a kit flop's clock-to-output and a gate of
                         # the logic; the kit flops take it at the next edge, so any time between
                         # their hold time and that edge gives the same p
# the p register and its line drivers, kit cells of sky130_fd_sc_hd read from the kit's
# spice library: dfrtp_1 (p0..p2, reset to 0) and dfstp_1 (p3, set to 1) as the synthesised
# register with its asynchronous reset to 8, each Q through buf_1, the weakest buffer the flow
# could put on the line (the slowest edge into the MMD), into the MMD's own 20 fF line loads
P_CELLS = ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfstp_1", "sky130_fd_sc_hd__buf_1")
MASH_RELEASE = 1e-9      # MASH reset released at this time, s
LOCK_BOUND_PS = 50.0
# the reference's source impedance and the pad's load: circuits/refrx.spice (commit 1c711d0) states
# neither, so the bench's own: a 50 ohm clock source (a terminated line), and 1 pF for the pad, its
# ESD diodes and bond pad (refrx's coupling MIM adds its bottom plate, and pll.spice its 30 fF wire)
REF_RS = 50.0            # ohm
REF_CPAD = 1e-12         # F
HOLD_MARGIN_PS = LOCK_BOUND_PS   # ten cycles' hold bound: the MASH's reach plus this, ps: the
                         # locked point itself may sit up to the settling run's lock bound from zero
SIGN_FLOOR_PS = 2.0
ICP_NOM = 190e-6         # the pump's current at ICP_CODE (01), A: the static offset's correction for
                         # the settled window's residual charge (at most 0.2 fC, about 1 ps) divides
                         # by it; the pump's gain near zero offset is 10-20 % above it (failure note
                         # "cp: charge per cycle bends at large offsets"), which moves the figure by
                         # 0.2 ps at most
LAST_LOCK = 20           # reference cycles judged for settle_locked / phase_err_ps
N_CYC = 10               # reference cycles of the transistor run
TIMEOUT_S = 4 * 3600     # a safety net only; each run's length is set by its stop time

# the written columns: ref at the PFD's input (the receiver's output), ..., ref_pin at pll's pin
VECS = ["ref", "div", "vctrl", "vcp", "tank", "icp", "idd", "p0", "p1", "p2", "p3", "ref_pin"]


# ---------------------------------------------------------------------------------------------
# the VCO's table: preset and the twin's fit

def vco_facts(prev):
    v = prev.get("vco")
    if not v or "table" not in v:
        raise BenchError("the VCO part has not run: its table gives the preset (bench.py runs vco first)")
    table = {int(k): sorted((float(a), float(b)) for a, b in pts) for k, pts in v["table"].items()}
    if not table:
        raise BenchError("the VCO part's table is empty")
    from parts.vco import preset
    band, vctrl = preset(v["table"], F_TARGET)
    band = int(band)
    vctrl = float(vctrl)
    if band not in table:
        raise BenchError(f"preset gave band {band}, which the VCO table does not hold")
    pts = np.array(table[band])
    if len(pts) < 2 or not np.all(np.diff(pts[:, 1]) > 0):
        raise BenchError(f"band {band}: f does not rise with vctrl in the VCO table; the loop's "
                         "sign (up raises vcp) needs it to")
    return v, table, band, vctrl


def slope(pts, v):
    """The table's df/dvctrl (Hz/V) at v, from its segments."""
    return float(np.interp(v, 0.5 * (pts[1:, 0] + pts[:-1, 0]), np.diff(pts[:, 1]) / np.diff(pts[:, 0])))


def twin_params(v, table, vmid=0.85):
    """vco_behav parameters: a cubic in (vctrl - vmid) per band, in GHz; cm, amp, cvar."""
    for k in ("vco_cm_v", "vco_cvar_ff"):
        if k not in v:
            raise BenchError(f"the VCO part did not give {k}, which the VCO twin needs (the loop "
                             "bench runs vco:measure_loop, whose mid-band deck gives them)")
    params = {"vmid": vmid, "cm": v["vco_cm_v"],
              "cvar": f"{v['vco_cvar_ff']:.4g}f"}
    lo, hi, worst = [], [], 0.0
    for band in range(8):
        if band not in table:
            raise BenchError(f"the VCO table has no band {band}")
        pts = np.array(table[band])
        x, f = pts[:, 0] - vmid, pts[:, 1] / 1e9
        deg = min(3, len(pts) - 1)
        c = np.polyfit(x, f, deg)[::-1]
        c = np.concatenate([c, np.zeros(4 - len(c))])
        worst = max(worst, float(np.max(np.abs(np.polyval(c[::-1], x) - f))))
        for i in range(4):
            params[f"f{band}_{i}"] = f"{c[i]:.9g}"
        lo.append(pts[:, 0].min())
        hi.append(pts[:, 0].max())
    params["vlo"], params["vhi"] = max(lo), min(hi)
    return params, worst * 1e3


# ---------------------------------------------------------------------------------------------
# the deck

# operating-point decks (start_state): the tank's loads that see it through unit-gain sources,
# and the nodes those sources add
UNBALANCED = ("Xmmd", "Xbuf")
UNBALANCE_NODES = ("tpx", "tpo", "tnx")


def pll_text(ctx, behav, vparams, output, unbalance=False):
    """circuits/pll.spice, copied into the deck, with the chosen blocks swapped for their twins and
    the output path left out unless output.

    unbalance (operating-point decks only): the tank's loads (the divider's cml23 and the output
    buffer) take it through unit-gain sources, tp's 0.1 V high: with tp = tn exactly the buffer's
    inverters sit at their trip points and cml23's latches at their balance, and the operating
    point fails.

    With the transistor VCO, a 100 uA, 100 ps current kick into the tank at t = 0 starts the
    oscillation (as the VCO bench does): the operating point is symmetric.
    """
    src = open(os.path.join(ctx.root, "circuits", "pll.spice")).read().splitlines()
    out, seen = [], set()
    for line in src:
        tok = line.split()
        name = tok[0] if tok else ""
        if not output and name in OUTPUT_NAMES:
            seen.add(name)
            if name == "Xdcc":      # the ports it drove, held so that they do not float
                out += ["* output path left out (settling run): its outputs held at 0,",
                        "* its bias lines loaded by 30 k from vdd (the diode PMOS they would see)",
                        "Rnoout1 clk_out vss 1k", "Rnoout2 clk_outb vss 1k", "Rnoout3 cmp vss 1k",
                        "Rnoib1 vdd ib_buf 30k", "Rnoib2 vdd ib_dcc 30k"]
            continue
        if "vco" in behav and name in ("Xcoil",) + TANK_WIRES:
            # the twin's tank is its phase: 50 fF through its 25 ohm would only delay its sine by
            # 1.25 ps and make the step control trace every VCO cycle
            seen.add(name)
            continue
        if "vco" not in behav and name == "Xcoil":
            out += [line, "* start-up kick of the bench (not part of the loop)",
                    "Ikick vss tp PULSE(0 100u 0 10p 10p 100p 1)"]
            continue
        if "vco" in behav and name == "Xvco":
            seen.add(name)
            ps = " ".join(f"{k}={val}" for k, val in vparams.items())
            line = " ".join(tok[:-1]) + " vco_behav\n+ " + ps
        if "mmd" in behav and name == "Xmmd":
            seen.add(name)
            line = " ".join(tok[:-1]) + " mmd_behav"
        if unbalance and name in UNBALANCED:
            k = next((n for n in range(len(tok) - 1) if tok[n:n + 2] == ["tp", "tn"]), None)
            if k is None:
                raise BenchError(f"circuits/pll.spice: {name} does not take tp tn")
            seen.add(name)
            if name == UNBALANCED[0]:
                out += ["* operating point only: the tank's loads see it unbalanced by 0.1 V",
                        "Etpx tpo vss tp vss 1", "Vofs tpx tpo 0.1", "Etnx tnx vss tn vss 1"]
            line = " ".join(tok[:k] + ["tpx", "tnx"] + tok[k + 2:])
        out.append(line)
    need = ({"Xvco", "Xcoil", *TANK_WIRES} if "vco" in behav else set()) | ({"Xmmd"} if "mmd" in behav else set()) \
        | (set() if output else set(OUTPUT_NAMES)) | (set(UNBALANCED) if unbalance else set())
    if need - seen:
        raise BenchError(f"circuits/pll.spice has no {', '.join(sorted(need - seen))} to swap or leave out")
    return "\n".join(out)


def includes(behav):
    inc = []
    if "vco" not in behav:
        inc.append("circuits/coil.spice")
    if "mmd" not in behav:
        inc.append("circuits/mmd.spice")
    inc += [f"behav/{b}.spice" for b in ("vco", "mmd") if b in behav]
    return inc


def mash_vvp(ctx):
    vvp = os.path.join(ctx.root, "build", "rtl", "mash11_pd.vvp")
    srcs = [os.path.join(ctx.root, "rtl", "mash11.sv"), os.path.join(ctx.root, "tb", "mash11_pd.sv")]
    if not os.path.exists(vvp) or os.path.getmtime(vvp) < max(os.path.getmtime(x) for x in srcs):
        r = subprocess.run(["make", "-s", "-f", os.path.join(ctx.root, "mk", "rtl.mk")],
                           cwd=ctx.root, capture_output=True, text=True)
        if r.returncode != 0 or not os.path.exists(vvp):
            raise BenchError(f"could not build {vvp}: {r.stdout}{r.stderr}")
    return vvp


def ref_pwl(td, period, t_stop):
    """The reference as one PWL with every edge written out, from td to past t_stop. The receiver
    is AC-coupled (circuits/refrx.spice): the source idles at its mean, vdd/2, until it falls to 0
    before its first rising edge, so the coupling capacitor starts at the mean it keeps."""
    k0 = 0 if td >= 100e-12 else 1         # room for the fall to 0 before the first rising edge
    t1 = td + k0 * period
    pts = ["0 {vdd/2}", f"{t1 - 60e-12:.9e} {{vdd/2}}", f"{t1 - 40e-12:.9e} 0"]
    k = k0
    while True:
        t0 = td + k * period
        if t0 > t_stop + period:
            break
        for dt, v in ((0.0, "0"), (10e-12, "{vdd/2}"), (20e-12, "{vdd}"),
                      (period / 2, "{vdd}"), (period / 2 + 20e-12, "0")):
            pts.append(f"{t0 + dt:.9e} {v}")
        k += 1
    if k == k0:                              # an operating-point deck: ref quiet at its mean
        return "Vref ref_src 0 {vdd/2}"
    return "Vref ref_src 0 PWL(" + "\n+ ".join(pts) + ")"


class Setup:
    """What a run's deck holds: twins, output path, MASH mode, band and preset."""

    def __init__(self, behav, vparams, output, spread, frac, band, vctrl0, load=None):
        self.behav, self.vparams, self.output = behav, vparams, output
        self.spread, self.frac, self.band, self.vctrl0 = spread, frac, band, vctrl0
        self.load = frac if load is None else load   # the fraction of the first MASH cycle


def std_cells(names):
    """The kit's spice netlists of the named sky130_fd_sc_hd cells, copied into the deck."""
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                       "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    if not os.path.exists(lib):
        raise BenchError(f"no {lib}: the p lines' kit cells come from it")
    lines = open(lib).read().splitlines()
    out = []
    for n in names:
        k = next((i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", n]), None)
        if k is None:
            raise BenchError(f"{lib} has no subcircuit {n}")
        e = next(i for i in range(k, len(lines)) if lines[i].strip().lower().startswith(".ends"))
        out += lines[k:e + 1]
    return out


def pfd_ref_node(ctx):
    """The net that feeds the PFD's ref input inside pll.spice (the reference receiver's output)."""
    for line in open(os.path.join(ctx.root, "circuits", "pll.spice")):
        tok = line.split()
        if tok and tok[0] == "Xpfd":
            if len(tok) < 6:
                raise BenchError("circuits/pll.spice: Xpfd has too few ports")
            return tok[4]
    raise BenchError("circuits/pll.spice has no Xpfd")


def ref_path():
    """The reference's source impedance and pad load (REF_RS, REF_CPAD)."""
    return [f"* ref path: the source's {REF_RS:g} ohm into the pad's {REF_CPAD * 1e15:g} fF, "
            "then pll's ref pin (the receiver, circuits/refrx.spice, inside pll)",
            f"Rrefs ref_src ref {REF_RS:g}", f"Crefpad ref 0 {REF_CPAD:.4e}"]


def settle_control(t_first, T, most, bound, run, tran):
    """.control lines: the transient, paused at the end of every reference cycle from the first
    comparison on; the pump's charge over that cycle; stop once it has stayed within bound for run
    consecutive cycles, or after most cycles (R-11)."""
    return [f"let tper = {T:.9e}", f"let tn = {t_first + T / 2:.12e}", "let kc = 0", "let inrun = 0",
            f"let qb = {bound:.4e}",
            "stop when time > $&tn", tran,
            f"while kc < {most}",
            "  let tf = tn - tper",
            "  meas tran qcyc integ i(v.xpll.vicp) from=$&tf to=$&tn",
            "  let kc = kc + 1",
            "  echo settle_cycle_q $&kc $&qcyc",
            "  if abs(qcyc) <= qb",
            "    let inrun = inrun + 1",
            "  else",
            "    let inrun = 0",
            "  end",
            f"  if inrun >= {run}",
            "    break",
            "  end",
            "  let tn = tn + tper",
            "  delete all",
            "  stop when time > $&tn",
            "  resume",
            "end",
            "let settle_stop_cycles = kc", "print settle_stop_cycles"]


def body(ctx, su, ref_td, t_en, t_stop, tstep, datafile, start=None, op_nodes=None, settle=None):
    """The deck. start: a node file (.ic lines) from start_state; the transient then begins from
    it with uic instead of its own operating point. op_nodes: an operating-point deck instead,
    vcp and vctrl held at the preset by sources, that writes every node's voltage to op_nodes.
    settle: (t_first, most): the settling run's transient, by count of reference cycles."""
    L = ["* the loop, from preset codes (benches/parts/loop.py)",
         "* Solver: ngspice's default sparse solver, not KLU. With KLU the time step collapsed in",
         "* the kit varactor's charge model (a q= capacitor whose B-source current, the charge, lies",
         "* under abstol) at 13.9 ns to 604 ns; the same windows ran clean on the sparse solver, which",
         "* was also faster on this deck (82 against 58 ns of loop time a minute at tt). Gear (order 2):",
         "* the runs that showed it were gear runs; the largest step is 50 a VCO cycle with the",
         "* transistor VCO, 10 with its twin (whose tank holds no capacitance)",
         "* (docs: failure note \"loop: trap integration collapsed on the varactor model\")",
         ".option method=gear"]
    L += [f"* circuits/pll.spice; twins: {', '.join(sorted(su.behav)) or 'none'}; "
          f"output path {'in' if su.output else 'out'}",
          pll_text(ctx, su.behav, su.vparams, su.output, unbalance=bool(op_nodes and su.output))]
    T = 1 / F_REF
    L += ["Vdd vdd 0 {vdd}",
          # ref: 20 ps ramps with a corner at vdd/2, so that a time point falls on the crossing;
          # every edge is written out (no repeated PWL)
          ref_pwl(ref_td, T, t_stop), *ref_path(),
          f"Ven en 0 PWL(0 0 {t_en:.6e} 0 {t_en + 50e-12:.6e} {{vdd}})",
          "Vcal cal 0 0", "Vpd pd 0 0"]
    for i in range(3):
        L.append(f"Vb{i} b{i} 0 {'{vdd}' if (su.band >> i) & 1 else '0'}")
    L += [f"Vicp0 icp0 0 {'{vdd}' if ICP_CODE & 1 else '0'}",
          f"Vicp1 icp1 0 {'{vdd}' if ICP_CODE & 2 else '0'}"]
    # duty corrector trim at mid-code 100000, chop 0
    for i in range(6):
        L.append(f"Vt{i} t{i} 0 {'{vdd}' if i == 5 else '0'}")
    L += ["Vchop chop 0 0",
          "Xpll vdd 0 ref en cal pd b0 b1 b2 icp0 icp1 p0 p1 p2 p3 t0 t1 t2 t3 t4 t5 chop",
          "+ div refd divd upl dnl vcp vctrl clk_out clk_outb cmp pll",
          (f"Vhp vcp 0 {su.vctrl0:.6f}\nVhc vctrl 0 {su.vctrl0:.6f}" if op_nodes else
           f".ic v(vcp)={su.vctrl0:.6f} v(vctrl)={su.vctrl0:.6f}"),
          "* MASH 1-1, rtl/mash11.sv under Icarus (tb/mash11_pd.sv: its p register's D input), "
          "clocked by div; " + ("spreading at the fraction below" if su.spread else
                                "spread off: N = 24, accumulators clear"),
          f"Vrst rst 0 PWL(0 {{vdd}} 0.2n {{vdd}} 0.25n 0 {MASH_RELEASE:.4e} 0 "
          f"{MASH_RELEASE + 50e-12:.4e} {{vdd}})",
          # operating-point deck: the MASH's clock bridge reads a held low instead of div. div
          # sits near the bridge's threshold while the divider's latches are at balance, so the
          # event solver flipped d_div between analog solutions until it gave up ("Convergence
          # problems at node (d_div)", tt in CI run 19: failure note "loop: the ff operating
          # point fell back to a 10 us transient"); the run that starts from the operating
          # point's nodes has its own bridge on div
          *(["Vdivop div_op 0 0", "amdin [div_op rst] [d_div d_rst] lp_adc"] if op_nodes else
            ["amdin [div rst] [d_div d_rst] lp_adc"]),
          ".model lp_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
          ".model lp_one d_pullup", ".model lp_zero d_pulldown",
          f"asp d_spread {'lp_one' if su.spread else 'lp_zero'}"]
    if su.load != su.frac:
        # sw rises 10 ps after div's first rising edge after the MASH's reset: the MASH reads
        # su.load at that edge and su.frac from the next on (div may fall once before its first
        # rising edge, so the falling edge cannot mark it)
        L += ["asw0 d_sw0 lp_zero", "ahi d_hi lp_one",
              "adff d_hi d_div d_sw0 d_rstp d_sw d_swb lp_dff",
              "arstp d_rst d_rstp lp_inv", ".model lp_inv d_inverter rise_delay=1p fall_delay=1p",
              ".model lp_dff d_dff clk_delay=10p set_delay=1p reset_delay=1p ic=0 "
              "rise_delay=1p fall_delay=1p",
              ".model lp_buf d_buffer rise_delay=1p fall_delay=1p"]
    for i in range(24):
        a, b = (su.load >> i) & 1, (su.frac >> i) & 1
        if a == b:
            L.append(f"af{i} d_f{i} {'lp_one' if a else 'lp_zero'}")
        else:       # the bit follows sw (0 -> 1) or its complement (1 -> 0)
            L.append(f"af{i} {'d_sw' if b else 'd_swb'} d_f{i} lp_buf")
    fr = " ".join(f"d_f{i}" for i in range(23, -1, -1))
    L += [f"amash [d_div d_rst d_spread {fr}] [d_p3 d_p2 d_p1 d_p0] lp_mash",
          f'.model lp_mash d_cosim simulation="ivlng" delay={P_DELAY:.4e} '
          f'sim_args=["{mash_vvp(ctx)}"]',
          ".model lp_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p"]
    if su.spread:
        L += ["* the register's D input to analog levels: the kit flops' D pins (their own input",
              "* edges shape nothing the MMD sees)",
              "amout [d_p3 d_p2 d_p1 d_p0] [pd3 pd2 pd1 pd0] lp_dac",
              "* R-15: the p register in kit flops clocked by div, reset with the MASH (p = 8), each Q",
              "* through a kit buffer onto its line (the MMD holds the line's 20 fF wire load)",
              *std_cells(P_CELLS),
              "Xpr3 div pd3 rst 0 0 vdd vdd pq3 sky130_fd_sc_hd__dfstp_1",
              "Xpr2 div pd2 rst 0 0 vdd vdd pq2 sky130_fd_sc_hd__dfrtp_1",
              "Xpr1 div pd1 rst 0 0 vdd vdd pq1 sky130_fd_sc_hd__dfrtp_1",
              "Xpr0 div pd0 rst 0 0 vdd vdd pq0 sky130_fd_sc_hd__dfrtp_1"]
        for i in range(4):
            L.append(f"Xpb{i} pq{i} 0 0 vdd vdd p{i} sky130_fd_sc_hd__buf_1")
    else:
        # spread off: p is 8 from the MASH's reset on and never changes, so its lines carry no
        # edge; the register and its buffers (about 130 kit devices, 70 % more devices than the
        # twins' deck holds) would only cost time
        L += ["* spread off: p = 8 (N = 24) from the reset on, static: the lines straight from the",
              "* MASH's register input (no edge ever reaches the MMD)",
              "amout [d_p3 d_p2 d_p1 d_p0] [p3 p2 p1 p0] lp_dac"]
    rnode = pfd_ref_node(ctx)
    rsave = "v(ref)" if rnode == "ref" else f"v(xpll.{rnode})"
    tran = f"tran {tstep:.6e} {t_stop:.6e} 0 {tstep:.6e}{' uic' if start else ''}"
    L += [".control",
          "set num_threads=1",
          "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
          f"save {rsave} v(div) v(vctrl) v(vcp) v(xpll.tp) v(xpll.tn) i(v.xpll.vicp) i(vdd) "
          "v(p0) v(p1) v(p2) v(p3) v(ref)",
          *(settle_control(settle[0], T, settle[1], SETTLE_Q_FC * 1e-15, SETTLE_RUN, tran)
            if settle else [tran]),
          "let tank = v(xpll.tp) - v(xpll.tn)",
          "let icp = i(v.xpll.vicp)",
          "let idd = i(vdd)",
          f"wrdata {datafile} {rsave} v(div) v(vctrl) v(vcp) tank icp idd v(p0) v(p1) v(p2) v(p3) v(ref)",
          "let npts = length(time)",
          "print npts",
          ".endc"]
    if start:
        # the varactors' charge model starts off its operating point under uic and throws vctrl
        # about 150 mV in the first nanosecond (ff_n40C_1v89): vcp and vctrl are held at the
        # preset through 10 ohm switches for the first 3 ns, then released
        L[L.index(".control"):L.index(".control")] = [
            f".include {start}",
            "* start: vcp and vctrl held at the preset for 3 ns",
            f"Vhold vhold 0 {su.vctrl0:.6f}", "Vhc vhc 0 PWL(0 1 3n 1 3.1n 0)",
            "Shp vcp vhold vhc 0 lp_hold", "Shc vctrl vhold vhc 0 lp_hold",
            ".model lp_hold sw(ron=10 roff=1e13 vt=0.5 vh=0.1)"]
    if op_nodes:
        i = L.index(".control")
        # a bare file name: ngspice lowercases the command's path, and runs in the deck's folder
        L[i + 1:] = ["set num_threads=1", "op", f"wrnodev {os.path.basename(op_nodes)}", "let npts = 1",
                     "print npts", ".endc"]
    return "\n".join(L)


# ---------------------------------------------------------------------------------------------
# measurements

def _series(t, v):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise BenchError("a waveform's time and value vectors differ in shape or hold under 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise BenchError("a waveform holds a value that is not a number")
    if np.any(np.diff(t) <= 0):
        raise BenchError("a waveform's time does not rise")
    return t, v


def crossings(t, v, th):
    """Rising crossings of th, interpolated."""
    t, v = _series(t, v)
    i = np.where((v[:-1] < th) & (v[1:] >= th))[0]
    return t[i] + (th - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def rise_time(t, v, lo, hi):
    """Median 20-80 % rise time of the rising edges between levels lo and hi (s)."""
    a, b = crossings(t, v, lo + 0.2 * (hi - lo)), crossings(t, v, lo + 0.8 * (hi - lo))
    if len(a) < 1 or len(b) < 1:
        raise BenchError("no rising edge to time")
    j = np.searchsorted(b, a)
    ok = j < len(b)
    rise = b[j[ok]] - a[ok]
    nxt = np.append(a[1:], np.inf)[ok]
    rise = rise[b[j[ok]] < nxt]          # the 80 % crossing of the same edge, before the next 20 %
    if len(rise) < 1:
        raise BenchError("no complete rising edge to time")
    return float(np.median(rise))


def edge_errors(r, dv):
    """Each ref edge's phase error: the nearest div edge minus the ref edge (div late > 0)."""
    r, dv = np.asarray(r, float), np.asarray(dv, float)
    if len(dv) < 2 or len(r) < 1:
        raise BenchError("too few ref or div edges to judge")
    j = np.clip(np.searchsorted(dv, r), 1, len(dv) - 1)
    near = np.where(np.abs(dv[j - 1] - r) < np.abs(dv[j] - r), dv[j - 1], dv[j])
    return near - r


def one_each(r, dv, pe, T=1 / F_REF):
    """Every ref edge has exactly one div edge within half a period."""
    r, dv, pe = np.asarray(r, float), np.asarray(dv, float), np.asarray(pe, float)
    if len(r) < 1 or len(r) != len(pe):
        raise BenchError("one_each: no ref edges, or errors not one per ref edge")
    n_div = int(np.sum((dv > r[0] - T / 2) & (dv <= r[-1] + T / 2)))
    return n_div == len(r) and bool(np.all(np.abs(pe) < T / 2))


def charge_per_cycle(t, i, centres, T):
    """The charge of current i over one period T centred on each of centres (C), from the
    waveform's trapezoidal integral, interpolated at the window's ends."""
    t, i = _series(t, i)
    c = np.asarray(centres, float)
    if len(c) < 1:
        raise BenchError("no cycle to integrate the pump's charge over")
    lo, hi = c - T / 2, c + T / 2
    if lo.min() < t[0] or hi.max() > t[-1]:
        raise BenchError("a charge window reaches outside the waveform")
    qc = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    return np.interp(hi, t, qc) - np.interp(lo, t, qc)


def deck_charges(log, stop_cycles):
    """The settling deck's own charge per reference cycle, as its .control loop judged it: the
    lines 'settle_cycle_q K Q' that it echoes, K = 1, 2, ... stop_cycles in order (C). The bench
    judges on these, so that the deck's stop and the bench's judgement read one integral (failure
    note "loop: the settling deck stopped on its own charge sum, which the bench's read 0.045 fC
    higher")."""
    if not os.path.exists(log):
        raise BenchError(f"no settling deck log {log}")
    ks, qs = [], []
    for line in open(log):
        tok = line.split()
        if tok[:1] == ["settle_cycle_q"]:
            if len(tok) != 3:
                raise BenchError(f"{log}: an unparsed charge line: {line.strip()}")
            try:
                ks.append(int(float(tok[1])))
                qs.append(float(tok[2]))
            except ValueError:
                raise BenchError(f"{log}: an unparsed charge line: {line.strip()}")
    n = int(round(stop_cycles))
    if ks != list(range(1, n + 1)) or not np.all(np.isfinite(qs)):
        raise BenchError(f"{log}: the deck's charges are not cycles 1 to {n} in order "
                         f"({len(ks)} lines)")
    return np.array(qs)


def settle_cycles(t, d, vdd, t_first, T, n):
    """The settling run's n cycles from the first comparison, windows of one period centred on the
    source's ref edges: their centres, the waveform's trapezoidal charge of each (nan where the
    waveform ends before the window does: the deck stops at the end of its last judged window,
    which the last written point may miss by a rounding), and each cycle's ref edge at the PFD,
    div's edges and the phase errors. Every one of the n cycles must have its ref edge and error:
    the deck's last cycle is never dropped (CI run 14 at ss: dropping it broke the run of 20)."""
    centres = t_first + T * np.arange(n)
    if centres[-1] + T / 4 > t[-1]:
        raise BenchError(f"settling run: the waveform ends at {t[-1] * 1e9:.3f} ns, before the "
                         f"deck's cycle {n} (centred at {centres[-1] * 1e9:.3f} ns)")
    whole = centres + T / 2 <= t[-1]
    q_trap = np.full(n, np.nan)
    q_trap[whole] = charge_per_cycle(t, d["icp"], centres[whole], T)
    r, dv, pe = phase_errors(t, d, vdd, t_first - T / 2, min(centres[-1] + T / 2, t[-1]))
    if len(r) != n:
        raise BenchError(f"settling run: {len(r)} ref edges at the PFD for the deck's {n} cycles")
    return centres, q_trap, r, dv, pe


def settled_at(q, bound, run):
    """Index of the cycle that completes the first run of `run` consecutive cycles with |q| <=
    bound, or None."""
    q = np.asarray(q, float)
    if run < 1 or not np.all(np.isfinite(q)):
        raise BenchError("settled_at: a run of at least one cycle, and finite charges")
    k = 0
    for n, x in enumerate(q):
        k = k + 1 if abs(x) <= bound else 0
        if k >= run:
            return n
    return None


def settle_judgement(q, pe, r, dv, T, bound_q, run, lock_ps, most):
    """The settling run's figures from its charge per cycle q and phase errors pe (one each per
    reference cycle from the first comparison). Judged over the `run` cycles that end where the
    charge criterion is first met, or over the last `run` within `most` when it never is."""
    q, pe, r = np.asarray(q, float), np.asarray(pe, float), np.asarray(r, float)
    if not (len(q) == len(pe) == len(r)):
        raise BenchError("settling run: charges, errors and ref edges differ in number")
    if len(q) < run:
        raise BenchError(f"settling run: {len(q)} cycles, fewer than the {run} to judge")
    q, pe, r = q[:most], pe[:most], r[:most]
    n = settled_at(q, bound_q, run)
    settled = n is not None
    end = n + 1 if settled else len(q)
    w = slice(end - run, end)
    err = float(np.max(np.abs(pe[w]))) * 1e12
    locked = bool(settled and one_each(r[w], dv, pe[w], T) and err <= lock_ps)
    return {"settled": int(settled), "cycles": end, "last_q": float(q[end - 1]),
            "phase_err_ps": err, "locked": int(locked), "window": w}


def period_counts(tv, dl):
    """VCO rising crossings in each divider period between consecutive div edges dl: div's
    delay after the VCO edge that makes it (median), and the count of VCO edges per period."""
    tv, dl = np.asarray(tv, float), np.asarray(dl, float)
    if len(dl) < 2 or len(tv) < 2:
        raise BenchError("too few div edges or VCO crossings to count")
    k = np.searchsorted(tv, dl) - 1
    if np.any(k < 0):
        raise BenchError("a div edge has no VCO crossing before it")
    delay = float(np.median(dl - tv[k]))
    idx = np.array([int(np.argmin(np.abs(tv - (x - delay)))) for x in dl])
    return np.diff(idx), delay


def moduli_mid(t, pbits, dl):
    """The modulus 16 + p that the p lines hold midway through each divider period."""
    pbits = np.asarray(pbits, bool)
    if pbits.shape[0] != 4 or pbits.shape[1] != len(t):
        raise BenchError("the p lines are not four waveforms on the time axis")
    mid = np.searchsorted(t, 0.5 * (np.asarray(dl[:-1]) + np.asarray(dl[1:])))
    if np.any(mid >= len(t)):
        raise BenchError("a divider period ends past the waveform")
    return 16 + pbits[0, mid] + 2 * pbits[1, mid] + 4 * pbits[2, mid] + 8 * pbits[3, mid]


def sign_judgement(e, q, floor):
    """Each cycle's charge about the mean against its error about the mean (R-4): judged where
    the error is more than floor from its mean; right where the signs agree."""
    e, q = np.asarray(e, float), np.asarray(q, float)
    if len(e) != len(q) or len(e) < 2:
        raise BenchError("sign: errors and charges differ in number or are fewer than 2")
    dq, de = q - q.mean(), e - e.mean()
    judged = np.abs(de) > floor
    return judged, judged & (np.sign(dq) == np.sign(de))


def zero_charge(e, q):
    """Least squares q = g e + c over the cycles: the gain g (A: C per s of error) and the error
    at which the line crosses zero charge, -c / g (s), the loop's static offset (R-10)."""
    e, q = np.asarray(e, float), np.asarray(q, float)
    if len(e) != len(q) or len(e) < 3:
        raise BenchError("zero-charge error: errors and charges differ in number or are fewer than 3")
    if not (np.all(np.isfinite(e)) and np.all(np.isfinite(q))):
        raise BenchError("zero-charge error: a value that is not a number")
    if np.ptp(e) <= 0:
        raise BenchError("zero-charge error: every error is the same; no line through them")
    g, c = np.polyfit(e, q, 1)
    if not g > 0:
        raise BenchError(f"zero-charge error: charge falls as the error grows (gain {g:.3g} A)")
    return float(-c / g), float(g)


def settled_zero(pe, q, gain):
    """The loop's static offset from a settled window with spread off (R-20): the mean phase error
    less the mean charge over the gain, the error at which the pump's net charge per cycle is zero
    at the loop's own operating point, read where the errors sit within a few ps of it (the pump's
    charge against error is linear there; its slope changes beyond about 50 ps). pe in s, q in C,
    gain in A; returns s."""
    pe, q = np.asarray(pe, float), np.asarray(q, float)
    if len(pe) != len(q) or len(pe) < 2:
        raise BenchError("static offset: errors and charges differ in number or are fewer than 2")
    if not (np.all(np.isfinite(pe)) and np.all(np.isfinite(q))):
        raise BenchError("static offset: a value that is not a number")
    if not gain > 0:
        raise BenchError(f"static offset: the pump's gain {gain!r} A is not above zero")
    return float(np.mean(pe) - np.mean(q) / gain)


def hold_bound_ps(f_vco, margin_ps):
    """The ten cycles' hold bound: a MASH 1-1's reach, 1.5 VCO periods at f_vco, plus margin (ps)."""
    if not f_vco > 0 or margin_ps < 0:
        raise BenchError("hold bound: a VCO frequency above zero and a margin of zero or more")
    return 1.5 / f_vco * 1e12 + margin_ps


def hold_about_mean(r, dv, pe, T, bound_ps):
    """The ten cycles hold: every ref edge has exactly one div edge within half a period, and every
    error lies within bound_ps of the ten errors' mean. The mean stands for where a constant ratio
    would put div's edge: ref is aligned to one div edge, which carries the MASH's own deviation
    at that cycle, so the errors themselves may reach twice the MASH's reach (CI run 14 at ss:
    -689 ps with a mean of -277 ps, every error within 412 ps of it). Returns (held, the largest
    distance from the mean in ps)."""
    pe = np.asarray(pe, float)
    if len(pe) < 2 or not np.all(np.isfinite(pe)):
        raise BenchError("hold: at least two finite phase errors")
    dev = float(np.max(np.abs(pe - pe.mean()))) * 1e12
    return int(one_each(r, dv, pe, T) and dev <= bound_ps), dev


def load(path):
    if not os.path.exists(path):
        raise BenchError(f"the deck wrote no {path}")
    with open(path) as f:
        head = f.readline().split()
    d = np.loadtxt(path, skiprows=1)
    if d.ndim != 2 or len(d) < 100:
        raise BenchError(f"{path} holds too few points")
    cols = {n: i for i, n in enumerate(head)}
    if len(head) != d.shape[1]:
        raise BenchError(f"{path}: {len(head)} names for {d.shape[1]} columns")
    out = {"time": d[:, 0]}
    for name, key in zip(VECS, head[1:]):
        out[name] = d[:, cols[key]]
    return out


def run(ctx, name, text, inc, timeout=TIMEOUT_S, expect=("npts",)):
    t0 = time.time()
    figs = run_deck(ctx, name, text, list(expect), extra_includes=inc, timeout=timeout)
    return figs, (time.time() - t0) / 60


# operating-point decks run in this bench: their text (node file's name taken out) -> (name,
# start file); the settling run and the ten cycles run in threads of their own
_OP_DONE = {}
_OP_LOCK = threading.Lock()


def start_state(ctx, name, su, tstep):
    """Where a deck holds the output path with the transistor VCO (the ten cycles, make lock-full),
    its transient starts from node voltages instead of its own operating point: ngspice's operating
    point of that deck failed at ff_n40C_1v89 in CI run 6 (gmin and source stepping, then the
    varactor model's cosh overflowing; failure note "loop: CI run 6, the ff cycles deck's operating
    point ..."): with tp = tn exactly, the output buffer's inverters sit at their trip points. An
    operating-point deck of the same circuit, its output buffer and its divider fed from the tank
    through unit-gain sources with tp's 0.1 V high (with only the buffer's inputs apart, the ff
    operating point still ran over 7 minutes), vcp and vctrl held at the preset by sources,
    converges in seconds and writes every node's voltage. The deck then starts from them with uic
    (vcp and vctrl from its own .ic, the same preset, and held there for the first 3 ns: see body),
    and the buffer and the divider meet the real tank from the first step (the first run judges
    the VCO in its last 20 ns, the ten cycles start after 50 ns). Returns the .ic file."""
    if not (su.output and "vco" not in su.behav):
        return None
    op = Setup(su.behav, su.vparams, True, su.spread, su.frac, su.band, su.vctrl0, load=su.load)
    nodes = ctx.path(f"{name}_op", "nodes.txt")
    text = body(ctx, op, 1e-3, 1e-3, T_PRE, tstep, None, op_nodes=nodes)
    # the same operating point again (the ten cycles' deck after a first run that left the preset
    # where it was): its start file is taken, not run twice. The deck's text names its own node
    # file, so the key is the text with that name taken out.
    key = text.replace(nodes, "NODES")
    with _OP_LOCK:
        done = _OP_DONE.get(key)
    if done:
        print(f"loop: {name}_op: the same operating-point deck as {done[0]}_op; its start state "
              f"is taken", flush=True)
        return done[1]
    run(ctx, f"{name}_op", text, includes(su.behav))
    if not os.path.exists(nodes):
        raise BenchError(f"{name}_op: the operating point wrote no node file")
    keep = [l for l in open(nodes).read().splitlines()
            if l.startswith(".ic ")
            and not re.match(r"\.ic v\((vcp|vctrl|%s)\) " % "|".join(
                rf"xpll\.{n}" for n in UNBALANCE_NODES), l)]
    if len(keep) < 100:
        raise BenchError(f"{name}_op: the node file holds {len(keep)} nodes")
    start = ctx.path(f"{name}_op", "start.ic")
    with open(start, "w") as f:
        f.write(f"* {name}: start state from {name}_op's operating point (benches/parts/loop.py, start_state)\n")
        f.write("\n".join(keep) + "\n")
    with _OP_LOCK:
        _OP_DONE[key] = (name, start)
    return start


def first_run(ctx, name, su, tstep, f_want, n_lo, n_hi):
    """PFD off (en = 0), ref running from PRE_REF_TD: div's edges, the VCO's frequency at the
    preset, and ref's delay through the receiver, in this deck.

    The pick is the first div edge after T_PICK whose divider period before it spans 23.5 VCO
    periods or more (a 24 or a 25). With ref aligned to the pick, the div edge before
    it then comes no later than the ref edge that releases the PFD, which cannot see it: a div edge
    after that release would start a dn pulse of most of a reference period (with the MASH at 0.94
    a 23 ends 0.4 ns after the ref edge)."""
    pre = os.path.join(ctx.dir, name, f"{name}.txt")
    text = body(ctx, su, PRE_REF_TD, 1e-3, T_PRE, tstep, pre,
                start=start_state(ctx, name, su, tstep))
    _, minutes = run(ctx, name, text, includes(su.behav))
    d = load(pre)
    rx_delay = receiver_delay(d, ctx.vdd, T_PRE - 40e-9)
    dv = crossings(d["time"], d["div"], ctx.vdd / 2)
    ok = [i for i in range(2, len(dv)) if dv[i] > T_PICK and (dv[i] - dv[i - 1]) * f_want >= 23.5]
    if not ok:
        raise BenchError(f"{name}: div has {len(dv)} rising edges in {T_PRE * 1e9:.0f} ns, none "
                         f"after {T_PICK * 1e9:.0f} ns to start from")
    t_pick = float(dv[ok[0]])
    per = np.diff(dv[dv <= t_pick])[-2:] * f_want
    # the MASH's ratios n_lo..n_hi while it runs: each period within 5 % of that span
    if np.any(per < 0.95 * n_lo) or np.any(per > 1.05 * n_hi):
        raise BenchError(f"{name}: div's periods before {t_pick * 1e9:.2f} ns are "
                         f"{', '.join(f'{p:.2f}' for p in per)} VCO periods at "
                         f"{f_want / 1e9:.3f} GHz, not {n_lo}..{n_hi}: the VCO is off its table "
                         f"or the MMD miscounts")
    f_pre = vco_frequency(d["time"], d["tank"], T_PRE - 20e-9, "vco" in su.behav)
    return t_pick, f_pre, minutes, rx_delay


def vco_frequency(t, tank, t_from, phase):
    """The VCO's frequency from t_from to the waveform's end (Hz): from the tank's rising zero
    crossings (the transistor VCO), or from the slope of the twin's phase in cycles (phase: the
    VCO twin gives outp - outn = its phase, behav/vco.spice)."""
    t, tank = _series(t, tank)
    if phase:
        m = t >= t_from
        if np.sum(m) < 2 or t[-1] - t_from < 1e-9:
            raise BenchError("the VCO twin's phase holds under 1 ns after the window's start")
        tm, ph = t[m], tank[m]
        if np.any(np.diff(ph) < 0):
            raise BenchError("the VCO twin's phase falls: not a phase")
        return float((ph[-1] - ph[0]) / (tm[-1] - tm[0]))
    tvp = crossings(t, tank, 0.0)
    tvp = tvp[tvp > t_from]
    if len(tvp) < 10:
        raise BenchError("the VCO has no steady oscillation in the window")
    return float((len(tvp) - 1) / (tvp[-1] - tvp[0]))


def receiver_delay(d, vdd, t_from, t_to=np.inf):
    """ref's delay from pll's ref pin to the PFD's ref input: the median over the rising edges
    from t_from to t_to (s). The receiver is AC-coupled; in a first run, by t_from its input has
    held its bias for several reference periods (failure note "refrx: ref's delay drifted after
    the start")."""
    t = d["time"]
    m = (t >= t_from) & (t <= t_to)
    pin = crossings(t[m], d["ref_pin"][m], vdd / 2)
    at_pfd = crossings(t[m], d["ref"][m], vdd / 2)
    if len(pin) < 2 or len(at_pfd) < 2:
        raise BenchError(f"ref has {len(pin)} edges at pll's pin and {len(at_pfd)} at the PFD "
                         f"after {t_from * 1e9:.1f} ns: no receiver delay to read")
    rx = float(np.median(edge_errors(pin, at_pfd)))
    if not 0 <= rx < 1 / F_REF / 4:
        raise BenchError(f"ref reaches the PFD {rx * 1e12:.1f} ps after pll's pin")
    return rx


def presets(ctx, name, su, pts, tstep, f_want, n_lo, n_hi):
    """First runs until the VCO in the deck is within PRESET_TOL_HZ of f_want (a count of runs)."""
    minutes = 0.0
    for attempt in range(1, PRESET_TRIES + 1):
        t_pick, f_pre, m, rx = first_run(ctx, f"{name}_pre{attempt}", su, tstep, f_want, n_lo,
                                         n_hi)
        minutes += m
        if abs(f_pre - f_want) <= PRESET_TOL_HZ or attempt == PRESET_TRIES:
            break
        moved = su.vctrl0 + (f_want - f_pre) / slope(pts, su.vctrl0)
        if not pts[0, 0] <= moved <= pts[-1, 0]:
            raise BenchError(f"{name}: the VCO runs at {f_pre / 1e9:.4f} GHz at the preset; band "
                             f"{su.band} would need vctrl {moved:.3f} V, outside its table")
        print(f"loop: {name} first run {attempt}: VCO at {f_pre / 1e9:.4f} GHz with vctrl "
              f"{su.vctrl0:.4f} V; preset moved to {moved:.4f} V", flush=True)
        su.vctrl0 = moved
    return t_pick, f_pre, minutes, rx


def phase_errors(t, d, vdd, t_from, t_to):
    """Ref's rising edges at the PFD's input in (t_from, t_to) and each one's phase error to the
    nearest div edge."""
    r = crossings(t, d["ref"], vdd / 2)
    dv = crossings(t, d["div"], vdd / 2)
    r = r[(r > t_from) & (r < t_to)]
    return r, dv, edge_errors(r, dv)


def settle(ctx, v, table, band, vctrl0, full):
    form = "transistors" if full else FORM.get(ctx.corner)
    if form is None:
        raise BenchError(f"no settling-run form is fixed for the corner {ctx.corner}")
    behav = TWINS[form]
    vparams, fit_mhz = twin_params(v, table) if "vco" in behav else ({}, 0.0)
    pts = np.array(table[band])
    f0 = float(np.interp(vctrl0, pts[:, 0], pts[:, 1]))
    tstep = TWIN_TMAX if "vco" in behav else 1 / (STEPS_PER_VCO * max(f0, F_TARGET))
    T = 1 / F_REF
    su = Setup(behav, vparams, full, False, 0, band, vctrl0)
    name = "full" if full else "settle"
    t_pick, f_pre, pre_min, rx_pre = presets(ctx, name, su, pts, tstep, F_TARGET, 24, 24)
    # the first compared ref edge reaches the PFD PHASE_STEP after div's: the source's edge leads it
    # by the receiver's delay from the first run, as in the ten cycles (failure note "loop: the
    # settling run's phase step reaches the PFD as about 0.8 ns, not 0.5")
    t_first = t_pick + PHASE_STEP - rx_pre   # the source's edge; its charge window centres on it
    ref_td = (t_first - 10e-12) % T          # the ramp's corner at vdd/2 on t_first
    t_en = t_first - 1.5 * T                 # mid-cycle before the ref edge that releases the PFD
    if t_en < 1e-9:
        raise BenchError(f"{name}: the first div edge comes too early to release en before it")
    t_stop = t_first + (SETTLE_MOST + 1) * T  # the most; the deck stops by count before it
    data = os.path.join(ctx.dir, name, f"{name}.txt")
    text = body(ctx, su, ref_td, t_en, t_stop, tstep, data, start=start_state(ctx, name, su, tstep),
                settle=(t_first, SETTLE_MOST))
    figs, sim_min = run(ctx, name, text, includes(behav), expect=["npts", "settle_stop_cycles"])
    d = load(data)
    t = d["time"]
    # judged on the deck's own charges (meas integ), the numbers that stopped it; the waveform's
    # trapezoidal sums are printed beside them
    q = deck_charges(ctx.path(name, f"{name}.log"), figs["settle_stop_cycles"])
    centres, q_trap, r, dv, pe = settle_cycles(t, d, ctx.vdd, t_first, T, len(q))
    j = settle_judgement(q, pe, r, dv, T, SETTLE_Q_FC * 1e-15, SETTLE_RUN, LOCK_BOUND_PS, SETTLE_MOST)
    w = j["window"]
    zero = settled_zero(pe[w], q[w], ICP_NOM)
    m = (t >= r[w][0] - T / 2) & (t <= r[w][-1] + T / 2)
    vend = float(np.mean(d["vctrl"][m]))
    power = -ctx.vdd * float(np.trapezoid(d["idd"][m], t[m]) / (t[m][-1] - t[m][0])) * 1e3
    div_rise = rise_time(t[m], d["div"][m], 0.0, ctx.vdd)
    ref_rise = rise_time(t[m], d["ref"][m], 0.0, ctx.vdd)
    # the reference path's delay, pll's ref pin to the PFD's ref input (the ten cycles align to it)
    rx_delay = receiver_delay(d, ctx.vdd, r[w][0] - T / 2, r[w][-1] + T / 2)
    print(f"loop: {name} run ({form}): band {band}, vctrl {su.vctrl0:.4f} V preset for "
          f"{F_TARGET / 1e9:.3f} GHz (table {f0 / 1e9:.4f} GHz), N = 24 with spread off; first "
          f"compared ref edge {t_first * 1e9:.3f} ns, div {PHASE_STEP * 1e12:.0f} ps early; step "
          f"{tstep * 1e12:.2f} ps; the deck stopped after {figs['settle_stop_cycles']:.0f} cycles, "
          f"the waveform holds {int(np.sum(np.isfinite(q_trap)))} of them whole", flush=True)
    for k in range(max(0, w.stop - 40), w.stop):
        print(f"loop: {name} cycle {k + 1}: phase error {pe[k] * 1e12:+.2f} ps, pump charge "
              f"{q[k] * 1e15:+.4f} fC (the waveform's trapezoidal sum {q_trap[k] * 1e15:+.4f})",
              flush=True)
    res = {"form": form, "locked": j["locked"], "phase_err_ps": j["phase_err_ps"],
           "settled": j["settled"], "cycles": j["cycles"], "last_q_fc": j["last_q"] * 1e15,
           "stop_cycles": figs["settle_stop_cycles"], "vctrl_end": vend,
           "f_pre": f_pre, "pre_min": pre_min, "sim_min": sim_min, "power_mw": power,
           "fit_mhz": fit_mhz, "vparams": vparams, "band": band, "div_rise": div_rise,
           "ref_rise": ref_rise, "rx_delay": rx_delay, "zero_err_ps": zero * 1e12,
           "mean_err_ps": float(np.mean(pe[w])) * 1e12, "mean_q_fc": float(np.mean(q[w])) * 1e15,
           # the model's comparison (benches/parts/agree.py): the preset and the phase errors
           "step": {"name": name, "band": band, "vctrl0": su.vctrl0, "pe": pe,
                    "whole": int(np.sum(np.isfinite(q_trap)))},
           "png": plot_lock(ctx, name, t, d["vctrl"], r, pe, t_first, form, q)}
    return res


def cycles(ctx, table, band, vpre):
    """Ten reference cycles on transistors alone, output path in, MASH spreading, from lock.
    vpre: the table's preset for F_TARGET in band, moved along the table's slope to F_CYC; the
    first runs then bring the transistor VCO within PRESET_TOL_HZ of F_CYC and read ref's delay
    from pll's pin to the PFD (the receiver's), which is taken off ref's source. The ten cycles
    need nothing from the settling run, and run beside it."""
    pts = np.array(table[band])
    kvco = slope(pts, vpre)
    if not kvco > 0:
        raise BenchError(f"band {band}: no rising slope in the VCO table at {vpre:.3f} V")
    v0 = vpre + (F_CYC - F_TARGET) / kvco
    tstep = 1 / (STEPS_PER_VCO * F_TARGET)
    T = 1 / F_REF
    su = Setup(set(), {}, True, True, FRAC_CYC, band, v0, load=FRAC_LOAD)
    t_pick, f_pre, pre_min, rx_delay = presets(ctx, "cycles", su, pts, tstep, F_CYC, 22, 25)
    t_first = t_pick - rx_delay              # ref at the PFD aligned to div: zero error at the first
    ref_td = (t_first - 10e-12) % T          # comparison
    t_en = t_first - 1.5 * T
    if t_en < 1e-9:
        raise BenchError("cycles: the first div edge comes too early to release en before it")
    t_stop = t_first + N_CYC * T + 3e-9      # the ten cycles' charge windows and the 11th div edge
    data = os.path.join(ctx.dir, "cycles", "cycles.txt")
    text = body(ctx, su, ref_td, t_en, t_stop, tstep, data,
                start=start_state(ctx, "cycles", su, tstep))
    _, sim_min = run(ctx, "cycles", text, includes(set()))
    d = load(data)
    t = d["time"]
    r, dv, pe = phase_errors(t, d, ctx.vdd, t_first - T / 2, t_stop - 1e-9)
    if len(r) < N_CYC:
        raise BenchError(f"cycles: {len(r)} ref edges after the first comparison, not {N_CYC}")
    r, pe = r[:N_CYC], pe[:N_CYC]
    bound = hold_bound_ps(F_CYC, HOLD_MARGIN_PS)
    held, dev_ps = hold_about_mean(r, dv, pe, T, bound)

    # count: the divider periods that begin at the div edges nearest the ten ref edges
    tv = crossings(t, d["tank"], 0.0)
    dl = dv[(dv > r[0] - T / 2) & (dv < t_stop - 0.2e-9)][:N_CYC + 1]
    if len(dl) < N_CYC + 1 or len(tv) < 100:
        raise BenchError(f"cycles: {len(dl)} div edges for {N_CYC} periods, or too few VCO crossings")
    counts, delay = period_counts(tv, dl)
    moduli = moduli_mid(t, np.stack([d[f"p{i}"] for i in range(4)]) > ctx.vdd / 2, dl)
    count_bad = int(np.sum(counts != moduli))

    # sign: each cycle's charge about the mean against its error about the mean; the line's
    # crossing of zero charge (the static offset)
    # the charge windows centre on the source's ref edges, as in the settling run
    src = crossings(t, d["ref_pin"], ctx.vdd / 2)
    src = src[(src > r[0] - T / 2)][:N_CYC]
    if len(src) < N_CYC:
        raise BenchError("cycles: too few ref edges at pll's pin")
    q = charge_per_cycle(t, d["icp"], src, T)
    e = pe.copy()
    judged, right = sign_judgement(e, q, SIGN_FLOOR_PS * 1e-12)
    e0, gain = zero_charge(e, q)
    dq, de = q - q.mean(), e - e.mean()
    m = (t >= r[0] - T / 2) & (t <= r[-1] + T / 2)
    power = -ctx.vdd * float(np.trapezoid(d["idd"][m], t[m]) / (t[m][-1] - t[m][0])) * 1e3
    div_rise = rise_time(t[m], d["div"][m], 0.0, ctx.vdd)
    ref_rise = rise_time(t[m], d["ref"][m], 0.0, ctx.vdd)
    print(f"loop: ten cycles: band {band}, vctrl {vpre:.4f} V (the table's preset for "
          f"{F_TARGET / 1e9:.3f} GHz), moved by Kvco {kvco / 1e6:.1f} MHz/V to {v0:.4f} V for "
          f"{F_CYC / 1e9:.4f} GHz, then {su.vctrl0:.4f} V after the first runs; MASH fraction "
          f"{FRAC_CYC} / 2^24; ref's receiver delay {rx_delay * 1e12:.2f} ps (last first run); "
          f"first comparison at {t_first * 1e9:.3f} ns", flush=True)
    for i in range(N_CYC):
        print(f"loop: cycle {i + 1}: phase error {e[i] * 1e12:+.2f} ps ({de[i] * 1e12:+.2f} about "
              f"the mean), pump charge {q[i] * 1e15:+.3f} fC ({dq[i] * 1e15:+.3f}), period "
              f"{counts[i]} VCO cycles for N {moduli[i]}", flush=True)
    png = plot_cycles(ctx, e, q, counts, moduli)
    return {"held": held, "count_bad": count_bad, "judged": int(np.sum(judged)),
            "right": int(np.sum(right)), "gain": gain, "power_mw": power, "kvco": kvco,
            "pre_min": pre_min, "sim_min": sim_min, "f_pre": f_pre, "delay": delay,
            "moduli": sorted(set(int(x) for x in moduli)), "png": png, "bound": bound,
            "max_err_ps": float(np.max(np.abs(pe))) * 1e12, "max_dev_ps": dev_ps,
            "line_zero_err_ps": e0 * 1e12, "rx_delay": rx_delay,
            "div_rise": div_rise, "ref_rise": ref_rise}


def beside(*calls):
    """Run the calls in threads of their own and return their results in order. Each call's
    printed lines come out after the call before it (bench.py's _PartOut gives every thread of a
    part a buffer), so the bench prints the same lines in the same order as one call after the
    other; the first call's error, or else the next, is raised once all have ended."""
    out = sys.stdout
    local = getattr(out, "local", None)
    bufs = [[] for _ in calls]
    res = [None] * len(calls)

    def work(i, fn):
        if local is not None:
            local.buf = bufs[i]
        try:
            res[i] = ("ok", fn())
        except BaseException as e:     # raised below, in the caller's thread
            res[i] = ("error", e)

    threads = [threading.Thread(target=work, args=(i, fn), daemon=True) for i, fn in enumerate(calls)]
    for th in threads:
        th.start()
    for th in threads:
        th.join()
    for b in bufs:
        out.write("".join(b))
    out.flush()
    for state, val in res:
        if state == "error":
            raise val
    return [val for _, val in res]


def measure(ctx, prev):
    v, table, band, vctrl0 = vco_facts(prev)
    full = os.environ.get("LAVSSC_LOCK_FULL", "0").strip() == "1"
    # the model's comparison (benches/parts/agree.py): its build now, its parameter decks once the
    # ten cycles have ended (one ngspice beside the settling run's, as before the two runs)
    from parts import agree
    model_step = agree.Params(ctx, v, start=full)
    if full:
        s = settle(ctx, v, table, band, vctrl0, full)        # make lock-full: the whole pll.spice, output path in, its own names
        model_step.compare(s, "full")                        # full_step_err_pct
        show("full_settled", s["settled"])
        show("full_settle_cycles", s["cycles"])
        show("full_settle_last_q_fc", s["last_q_fc"])
        show("full_locked", s["locked"])
        show("full_phase_err_ps", s["phase_err_ps"])
        show("full_power_mw", s["power_mw"])
        show("full_vctrl_end_v", s["vctrl_end"])
        show("full_preset_err_mhz", (s["f_pre"] - F_TARGET) / 1e6)
        show("full_pre_minutes", s["pre_min"])
        show("full_minutes", s["sim_min"])
        return s
    # the settling run (twins) and the ten cycles (transistors) side by side: neither reads the
    # other's results (CI's length is the loop bench's; bench run-time record, "The loop bench's
    # two runs side by side")
    s, c = beside(lambda: settle(ctx, v, table, band, vctrl0, False),
                  lambda: model_step.after(cycles(ctx, table, band, vctrl0)))
    model_step.compare(s)     # step_err_pct (model_agreement)
    # every count right, and all of 22..25 among them (else the check has not seen the MMD's range)
    count_ok = int(c["count_bad"] == 0 and c["moduli"] == [22, 23, 24, 25])
    sign_ok = int(c["judged"] == N_CYC and c["right"] == N_CYC)
    locked = int(s["locked"] and c["held"] and count_ok)
    show("settle_twins", len(TWINS[s["form"]]))
    if s["form"] == "twins":     # the fitted figures of the twins
        show("twin_vco_fit_mhz", s["fit_mhz"])
        show("twin_cvar_ff", float(s["vparams"]["cvar"].rstrip("f")))
        show("twin_div_rise_ps", s["div_rise"] * 1e12)
    show("settle_ref_rise_ps", s["ref_rise"] * 1e12)
    show("ref_rx_delay_ps", s["rx_delay"] * 1e12)
    show("settle_settled", s["settled"])
    show("settle_cycles", s["cycles"])
    show("settle_most_cycles", SETTLE_MOST)
    show("settle_last_q_fc", s["last_q_fc"])
    show("settle_locked", s["locked"])
    show("phase_err_ps", s["phase_err_ps"])
    show("lock_bound_ps", LOCK_BOUND_PS)
    show("settle_vctrl_end_v", s["vctrl_end"])
    show("settle_mean_err_ps", s["mean_err_ps"])
    show("settle_mean_q_fc", s["mean_q_fc"])
    show("zero_charge_err_ps", s["zero_err_ps"])
    show("settle_preset_err_mhz", (s["f_pre"] - F_TARGET) / 1e6)
    show("settle_pre_minutes", s["pre_min"])
    show("settle_minutes", s["sim_min"])
    show("cycles_held", c["held"])
    show("cycles_hold_bound_ps", c["bound"])
    show("cycles_max_err_ps", c["max_err_ps"])
    show("cycles_max_dev_ps", c["max_dev_ps"])
    show("cycles_kvco_mhz_v", c["kvco"] / 1e6)
    show("cycles_preset_err_mhz", (c["f_pre"] - F_CYC) / 1e6)
    show("cycles_moduli_seen", len(c["moduli"]))
    show("cycles_div_rise_ps", c["div_rise"] * 1e12)
    show("cycles_ref_rise_ps", c["ref_rise"] * 1e12)
    show("cycles_rx_delay_ps", c["rx_delay"] * 1e12)
    show("count_ok", count_ok)
    show("count_bad", c["count_bad"])
    show("sign_ok", sign_ok)
    show("sign_judged", c["judged"])
    show("sign_right", c["right"])
    show("sign_gain_ua", c["gain"] * 1e6)
    show("cycles_line_zero_err_ps", c["line_zero_err_ps"])
    show("div_delay_ps", c["delay"] * 1e12)
    show("locked", locked)
    show("power_mw", c["power_mw"])
    show("cycles_pre_minutes", c["pre_min"])
    show("cycles_minutes", c["sim_min"])
    return {"locked": locked, "phase_err_ps": s["phase_err_ps"], "count_ok": count_ok,
            "sign_ok": sign_ok, "power_mw": c["power_mw"], "band": band,
            "vctrl_end": s["vctrl_end"], "png": [s["png"], c["png"]]}


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_lock(ctx, name, t, vctrl, r, pe, t_first, form, q):
    plt = _plt()
    png = ctx.path(name, f"{'lock' if name == 'settle' else name}_{ctx.corner}.png")
    fig, (a1, a3, a2) = plt.subplots(3, 1, figsize=(6, 5.5), dpi=100, sharex=True)
    a3.plot((r - t_first) * 1e6, q * 1e15, ".-", ms=2, lw=0.7, color="C1")
    a3.axhline(0, color="k", lw=0.5)
    for y in (-SETTLE_Q_FC, SETTLE_Q_FC):
        a3.axhline(y, color="C3", lw=0.5, ls="--")
    a3.set_ylim(-20 * SETTLE_Q_FC, 20 * SETTLE_Q_FC)
    a3.set_ylabel("charge a cycle (fC)")
    a3.grid(alpha=0.3)
    a1.plot((r - t_first) * 1e6, pe * 1e12, ".-", ms=2, lw=0.7)
    a1.axhline(0, color="k", lw=0.5)
    a1.set_ylabel("phase error (ps)")
    what = "whole pll.spice, output path in" if name == "full" else f"settling run, {form}"
    a1.set_title(f"lock at {ctx.corner} ({what}; benches/parts/loop.py)", fontsize=9)
    step = max(1, len(t) // 4000)
    a2.plot((t[::step] - t_first) * 1e6, vctrl[::step], lw=0.7)
    a2.set_ylabel("vctrl (V)")
    a2.set_xlabel("time from the first comparison (us)")
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)
    return png


def plot_cycles(ctx, e, q, counts, moduli):
    plt = _plt()
    png = ctx.path("cycles", f"cycles_{ctx.corner}.png")
    k = np.arange(1, len(e) + 1)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    a1.bar(k, e * 1e12, color="C0")
    for i, n in enumerate(moduli):
        a1.annotate(f"N {n}", (k[i], 0), fontsize=6, ha="center", va="bottom")
    a1.set_ylabel("phase error (ps)")
    a1.set_title(f"ten transistor cycles at {ctx.corner}, MASH at 0.94 (benches/parts/loop.py)",
                 fontsize=9)
    a2.bar(k, q * 1e15, color="C1")
    a2.set_ylabel("pump charge (fC)")
    a2.set_xlabel("reference cycle")
    for a in (a1, a2):
        a.axhline(0, color="k", lw=0.5)
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)
    return png
