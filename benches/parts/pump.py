"""Pump and PFD benches: the PFD and the charge pump on transistors (architecture: pfd and cp rows;
DR-5, DR-7, R-3, R-6). `python3 benches/bench.py pump` at $SIGNOFF_CORNER runs (p), (a), (c) and
(d) below (measure); `python3 benches/bench.py pfd` runs (p) and (b) (measure_pfd), so that a
fault of the PFD's reset reruns two short decks, not the six linearity decks.

(a) Pump currents (the bias driving the pump's ib through ib_cp, as in the loop): code 01, vcp held
    by a source and stepped 0.40, 0.55, ... 1.30 V and vdd/2; at each level up alone for 200 ns,
    then dn alone for 200 ns, each averaged over its last 100 ns. Prints icp_up_ua and icp_dn_ua at
    vdd/2, cp_mismatch_pct (largest 100 |Iup - Idn| / mean over 0.4-1.3 V), icp_00_ua, icp_10_ua,
    icp_11_ua (mean of up and dn at vdd/2 for the other codes), r1_kohm (the filter's R1, the same
    device line as in circuits/lpf.spice, measured in the deck with 1 V across), icp_r1_v = Icp x R1
    at code 01 (DR-5), cp_power_mw (pump idle, up = dn = 0, the pump's own supply pin).
(p) Paths (R-10): ref and div reach the PFD as they do in pll.spice. ref: a source with a 0.5 ns
    ramp (300 ps 20-80 %, an LVCMOS oscillator), 50 ohm, 250 fF of pad and ESD, then pll.spice's
    own lines (the pad-to-receiver wire, circuits/refrx.spice, its 60 fF wire to the PFD); the
    receiver is AC-coupled, so the source idles at its mean (vdd/2) and falls half a period before
    its first rising edge. div: a 30 ps edge into cell 2's out inverter, the last tspc23 cell's
    stage 3 and out inverter (tspc23.spice's sizes, f3's load inside the cell as a dummy gate), then
    mmd.spice's own buffer and wire lines and pll.spice's wire on div. A first short deck (PFD held
    reset, so its inputs load the paths as in a run) measures each path's delay to its PFD input
    (vdd/2), printed refrx_delay_ps and div_path_delay_ps, the 20-80 % rise and fall at the PFD's
    inputs (pfd_ref_rise_ps, pfd_div_rise_ps, ..., pfd_edge_rise_diff_ps = ref's less div's) and
    ref's duty at the PFD (refrx_duty_pct); pfd_align_ps = ref's delay less div's: every later deck
    moves div's source by it, so that zero offset is coincident edges at the PFD's inputs.
(b) PFD on the real paths, driving the real pump's switch inputs (20 fF of wire each), 100 MHz.
    Coincident edges at the PFD's inputs: pfd_reset_ps = the time up and dn are both above vdd/2
    (0 or less: no overlap, printed as measured), pfd_in_offset_ps = what is left of div's offset
    at the inputs. Then pfd_refd_ns, pfd_divd_ns (the PFD's ref input to refd, div to divd, 50 %
    to 50 %, on the edges that the receiver and the MMD give), pfd_refd_divd_diff_ps = |refd delay
    - divd delay|, pfd_power_mw, refrx_power_mw (the receiver's own supply pin). The lock
    detector's taps (upl, dnl, each with a flop's pin and its wire, 25 fF), on two more cycles,
    div 300 ps late and then 300 ps early: pfd_upl_rise_ps, pfd_upl_fall_ps (upl's edges less
    up's, vdd/2 to vdd/2), the same for dnl, and pfd_ld_window_ns, the lag or lead of div beyond
    which lock_det reads a cycle as unclean (the lag plus refd's rise less upl's fall; the lead
    plus divd's rise less dnl's fall), the smaller of the two.
(c) Dump hold (R-6): the pump on transistors with the real bias (its ib_cp output into the pump's
    ib), vcp held by a source at 0.4 V, vdd/2 and 1.3 V (one deck each, from the operating point);
    at each code 00, 01, 10, 11 in turn: 150 ns to settle, a 0.4 ns up-alone pulse, 10 ns later
    (the next reference edge) a 0.4 ns dn-alone pulse, 10 ns more. cp_dump_dev_mv = the largest
    |v(xcp.dump) - v(vcp)| from each pulse's start to the next 10 ns reference edge, over all codes
    and levels (each level's worst printed beside it, cp_dump_dev_LEVEL_mv).
(d) Linearity and dead zone (R-6): pfd, pump (code 01, real bias) and the real filter
    (circuits/lpf.spice), the varactors' load on vctrl a 1.5 pF capacitor (their load at
    vctrl = vdd/2, as circuits/lpf.spice takes it), the filter preset by .ic at vcp = 0.4 V,
    vdd/2 and 1.3 V (one deck each; a cycle's net charge moves vcp by under 1 mV on 150 pF).
    ref and div on their real paths (p), aligned. div's edge is offset from ref's by each of
    OFFSETS_FINE_PS (1 ps steps to 8 ps, R-12) and, in a second deck, OFFSETS_COARSE_PS, each held
    N_HOLD cycles (by count); the net charge into vcp of the last cycle of each (the integral of
    the current through a 0 V source in series with the pump's output, from 2 ns before the ref
    edge over one 10 ns period) against the offset measured at the PFD's inputs in that cycle
    (div's rising crossing of vdd/2 less ref's; each within 20 ps of its nominal offset, or the
    bench stops).
    The deck sets chgtol = 1e-16: at ngspice's default (1e-14 C, ten times a 5 ps charge) the
    step control let a cycle's charge err by up to 1.3 fC against a run at a 2 ps step; at 1e-16
    it agrees with that run within 0.15 fC (design runs of the pump helper, tt, offsets 0, +-2, +-5).
    Prints, per level, cp_lin_gain_LEVEL_ua (least-squares slope, charge over offset, in uA),
    cp_lin_dev_LEVEL_pct (largest deviation from the fitted line over +/-0.5 ns as a share of
    Icp x 0.5 ns, Icp from (a) at code 01 and vdd/2), pfd_zero_charge_LEVEL_ps (the zero-charge
    offset: the intercept of a line fit of charge against offset over |offset| <= 8 ps, R-12; where
    those offsets show under half the gain of the line over all offsets, a dead zone as wide as they
    are, the intercept of that line, said in a line of the log) and
    pfd_dead_zone_LEVEL_ps (the least distance from the zero-charge offset beyond which every
    tested charge has the sign of offset less zero-charge offset: the largest such distance whose
    charge has the wrong sign or none, 0 if none; resolved by the 1 ps steps), and the worst of
    the three as cp_lin_gain_ua (the smallest), cp_lin_dev_pct, pfd_zero_charge_ps (the largest
    in size, its sign kept) and pfd_dead_zone_ps.
Wall time: two ngspice runs (LAVSSC_JOBS); the paths deck first, the pump and dump decks beside it,
then the six linearity decks (two a level); the pfd bench: the paths deck, then the PFD deck.
"""
import math
import os

from spice import BenchError, pfd_pump_loads, run_many, show, submit
from parts.bias import STANDIN

VCP_LEVELS = [0.40, 0.55, 0.70, 0.85, 1.00, 1.15, 1.30]
T_PHASE = 200e-9   # up alone, then dn alone, at each vcp level
T_SETTLE = 2e-6    # supply ramp and bias settling before the first level

HOLD_LEVELS = [("0v4", 0.4), ("mid", None), ("1v3", 1.3)]   # None: vdd/2
CODES = [("00", 0, 0), ("01", 1, 0), ("10", 0, 1), ("11", 1, 1)]   # (name, icp0, icp1)
T_HOLD_SETTLE = 150e-9   # after each code change, before its pulses
T_REF = 10e-9            # reference period (100 MHz)
T_PULSE = 0.4e-9         # one-sided pulse: the MASH's phase step
T_EDGE = 30e-12

N_HOLD = 2        # cycles at each offset; the last one is measured
N_WARM = 3        # cycles at offset 0 after the PFD's enable, not measured
CVAR = "1.5p"     # the varactors' load on vctrl at vdd/2 (circuits/lpf.spice)
T_FIRST = 5e-9    # first ref edge; en rises at 3 ns and is retimed on it


def _r1_line(ctx):
    """The filter's R1 device line, moved between nodes r1a and 0 (circuits/lpf.spice)."""
    path = os.path.join(ctx.root, "circuits", "lpf.spice")
    with open(path) as f:
        for line in f:
            tok = line.split("$")[0].split()
            if tok and tok[0].upper() == "XR1" and len(tok) >= 5 and "res_high_po" in tok[4]:
                return " ".join(["XR1m", "r1a", "0", "0"] + tok[4:])
    raise BenchError(f"no res_high_po device XR1 in {path}: cannot measure R1 for icp_r1_v")


def _pump_deck(ctx, r1):
    """(a): the pump's currents over vcp and the codes, R1, idle power."""
    v = ctx.vdd
    levels = VCP_LEVELS + [v / 2]
    codes = [("01", 1, 0)] * len(levels) + [("00", 0, 0), ("10", 0, 1), ("11", 1, 1)]
    vcps = levels + [v / 2] * 3
    t = T_SETTLE
    e = 50e-12
    pv, pu, pd, p0, p1 = [(0, v / 2)], [(0, 0)], [(0, 0)], [(0, v)], [(0, 0)]
    meas = []
    # idle window for the pump's own power, last 0.5 us of the settling time
    meas.append(f"meas tran ivcp_idle avg i(vdd_cp) from={T_SETTLE - 0.5e-6:g} to={T_SETTLE:g}")
    for k, (vc, (name, c0, c1)) in enumerate(zip(vcps, codes)):
        t0 = t
        pv += [(t0, pv[-1][1]), (t0 + e, vc)]
        p0 += [(t0, p0[-1][1]), (t0 + e, c0 * v)]
        p1 += [(t0, p1[-1][1]), (t0 + e, c1 * v)]
        pu += [(t0, 0), (t0 + e, v), (t0 + T_PHASE, v), (t0 + T_PHASE + e, 0)]
        pd += [(t0 + T_PHASE, 0), (t0 + T_PHASE + e, v), (t0 + 2 * T_PHASE, v),
               (t0 + 2 * T_PHASE + e, 0)]
        meas.append(f"meas tran iup{k} avg i(vcpsrc) from={t0 + T_PHASE / 2:g} to={t0 + T_PHASE:g}")
        meas.append(f"meas tran idn{k} avg i(vcpsrc) from={t0 + 1.5 * T_PHASE:g} "
                    f"to={t0 + 2 * T_PHASE:g}")
        t = t0 + 2 * T_PHASE + 20e-9
    def pwl(pts):
        return "PWL(" + " ".join(f"{a:.6g} {b:.6g}" for a, b in pts) + ")"
    inv = lambda pts: [(a, v - b) for a, b in pts]
    body = f"""* supplies: the bias and the pump on separate pins (power of each)
Vdd vdd 0 PWL(0 0 1u {v})
Vdd_cp vddc 0 PWL(0 0 1u {v})
{_bias_lines()}
Vup up 0 {pwl(pu)}
Vupb upb 0 {pwl(inv(pu))}
Vdn dn 0 {pwl(pd)}
Vdnb dnb 0 {pwl(inv(pd))}
Vi0 icp0 0 {pwl(p0)}
Vi1 icp1 0 {pwl(p1)}
Vcal cal 0 0
Vcpsrc vcp 0 {pwl(pv)}
Xcp vddc 0 up upb dn dnb cal ibcp icp0 icp1 vcp cp
* the filter's R1, the same device line as circuits/lpf.spice, with 1 V across
{r1}
Vr1 r1a 0 1
.option method=trap
.control
tran 0.1n {t:g} 0 5n
{chr(10).join(meas)}
meas tran ir1 avg i(vr1) from=0.5u to=1u
.endc"""
    return body, levels, codes


def _pfd_deck(ctx):
    """Reset overlap on coincident edges, refd/divd delays, power, with ref and div from ideal
    30 ps sources: the blocks bench's model part takes its t_rst, t_refd, t_divd from it (the pump
    bench's (b) is _pfd_deck_real)."""
    v = ctx.vdd
    body = f"""Vdd vdd 0 {v}
Vddp vddp 0 {v}
Ven en 0 PWL(0 0 3n 0 3.05n {v})
Vref ref 0 PULSE(0 {v} 5n 30p 30p 4.97n 10n)
Vdiv div 0 PULSE(0 {v} 5n 30p 30p 4.97n 10n)
Xp vddp 0 en ref div up upb dn dnb refd divd upl dnl pfd
* the real pump as the load of up/upb/dn/dnb, with 20 fF of wire on each
Iib ib 0 20u
Vcp vcp 0 {v / 2}
Xcp vdd 0 up upb dn dnb 0 ib vdd 0 vcp cp
{pfd_pump_loads()}
.option method=trap
.control
tran 2p 60n
meas tran tu_r when v(up)={v / 2} rise=3
meas tran td_r when v(dn)={v / 2} rise=3
meas tran tu_f when v(up)={v / 2} fall=3
meas tran td_f when v(dn)={v / 2} fall=3
meas tran refd_d trig v(ref) val={v / 2} rise=4 targ v(refd) val={v / 2} rise=4
meas tran divd_d trig v(div) val={v / 2} rise=4 targ v(divd) val={v / 2} rise=4
meas tran ipfd avg i(vddp) from=20n to=60n
.endc"""
    return body


def _pwl(pts):
    return "PWL(" + " ".join(f"{a:.6g} {b:.6g}" for a, b in pts) + ")"


def _bias_lines():
    """The real bias with its ib_cp output on node ibcp, the other five into stand-in diodes."""
    return "\n".join(["Xb vdd 0 pd ibcp o2 o3 o4 o5 o6 bias", "Vpd pd 0 0"]
                     + [f"Xs{k} o{k} o{k} vdd vdd {STANDIN} $ stand-in consumer diode"
                        for k in range(2, 7)])


def _hold_deck(ctx, tag, level):
    """(c): one vcp level, the four codes in turn, an up-alone then a dn-alone 0.4 ns pulse."""
    v = ctx.vdd
    vc = v / 2 if level is None else level
    e = T_EDGE
    pu, pd = [(0, 0)], [(0, 0)]
    p0, p1 = [(0, CODES[0][1] * v)], [(0, CODES[0][2] * v)]
    meas, t = [], 0.0
    for k, (name, c0, c1) in enumerate(CODES):
        if k:
            p0 += [(t, p0[-1][1]), (t + e, c0 * v)]
            p1 += [(t, p1[-1][1]), (t + e, c1 * v)]
        tu = t + T_HOLD_SETTLE
        td = tu + T_REF
        pu += [(tu, 0), (tu + e, v), (tu + T_PULSE, v), (tu + T_PULSE + e, 0)]
        pd += [(td, 0), (td + e, v), (td + T_PULSE, v), (td + T_PULSE + e, 0)]
        meas.append(f"meas tran du{k} max dev from={tu:g} to={tu + T_REF:g}")
        meas.append(f"meas tran dd{k} max dev from={td:g} to={td + T_REF:g}")
        t = td + T_REF
    inv = lambda pts: [(a, v - b) for a, b in pts]
    body = f"""* dump hold at vcp = {vc:.3g} V: the real bias into the pump's ib, vcp held by a source
Vdd vdd 0 {v}
{_bias_lines()}
Vup up 0 {_pwl(pu)}
Vupb upb 0 {_pwl(inv(pu))}
Vdn dn 0 {_pwl(pd)}
Vdnb dnb 0 {_pwl(inv(pd))}
Vi0 icp0 0 {_pwl(p0)}
Vi1 icp1 0 {_pwl(p1)}
Vcal cal 0 0
Vcp vcp 0 {vc}
Xcp vdd 0 up upb dn dnb cal ibcp icp0 icp1 vcp cp
.option method=trap
.control
tran 5p {t:g} 0 0.2n
let dev = abs(v(xcp.dump) - v(vcp))
{chr(10).join(meas)}
.endc"""
    expect = [f"du{k}" for k in range(len(CODES))] + [f"dd{k}" for k in range(len(CODES))]
    return (f"pump_hold_{tag}", body, expect, ())


# ---- ref and div as they reach the PFD (R-10) ----
# ref: the source drives the pin through REF_RS into the pad's load; the pin is AC-coupled into the
# receiver (circuits/refrx.spice), so the source idles at its mean (vdd/2, a clock that has been
# running, as its coupling capacitor sees it) and falls half a period before its first rising edge.
REF_RS = 50.0        # ohm: the source's impedance (a series-terminated 50 ohm clock line)
REF_CPAD = "250f"    # pad 150 fF and ESD diodes 100 fF; pll.spice's Cwref (pad to receiver) besides
REF_RAMP = 0.5e-9    # the source's 0-100 % ramp (300 ps 20-80 %): an LVCMOS oscillator's edge
T_PRE = 0.1e-9       # ref leaves its mean here, falling to 0 over half a ramp
# div: an edge into the MMD's last stages, from cell 2's out inverter on (see _div_lines)

# offsets of div's edge from ref's at the PFD's inputs: 1 ps steps to 8 ps (R-12, deck "fine"),
# then the large ones (deck "coarse"); each set in its own deck, so that the six decks share two runs
OFFSETS_FINE_PS = [0, 1, -1, 2, -2, 3, -3, 4, -4, 5, -5, 6, -6, 7, -7, 8, -8]
OFFSETS_COARSE_PS = [10, -10, 20, -20, 50, -50, 100, -100, 150, -150, 200, -200, 300, -300,
                     400, -400, 500, -500]
OFFSETS_PS = OFFSETS_FINE_PS + OFFSETS_COARSE_PS
LIN_SETS = [("fine", OFFSETS_FINE_PS), ("coarse", OFFSETS_COARSE_PS)]
ZERO_FIT_PS = 8      # the zero-charge offset: line fit over |offset| <= this (the fine deck)


def fig(r, name):
    """A figure a deck printed; a missing or non-finite one is an error, never a zero."""
    if name not in r:
        raise BenchError(f"no figure {name} from the deck")
    x = r[name]
    if not isinstance(x, (int, float)) or not math.isfinite(x):
        raise BenchError(f"figure {name} is not a number: {x!r}")
    return float(x)


def _netlist_lines(ctx, rel, names, nodes):
    """Device lines named in names (in that order) from circuits/rel, with vss -> 0 and nodes
    renamed by the dict nodes; each must be there exactly once."""
    path = os.path.join(ctx.root, rel)
    found = {}
    with open(path) as f:
        for line in f:
            tok = line.split()
            if tok and tok[0] in names:
                if tok[0] in found:
                    raise BenchError(f"{path}: {tok[0]} is there twice")
                body, _, note = line.rstrip("\n").partition("$")
                t = [("0" if x == "vss" else nodes.get(x, x)) for x in body.split()]
                found[tok[0]] = " ".join(t) + (f" ${note}" if note else "")
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"{path}: no line {', '.join(missing)}: the bench takes the real paths from it")
    return [found[n] for n in names]


def _ref_lines(ctx):
    """ref's path: source impedance and pad, then pll.spice's own receiver and wire loads; the
    PFD's ref input is node refi."""
    pll = _netlist_lines(ctx, "circuits/pll.spice", ["Cwref", "Xrx", "Cwrefi"], {"ref": "pad"})
    return "\n".join([f"Rs rs pad {REF_RS:g} $ the source's impedance",
                      f"Cpad pad 0 {REF_CPAD} $ pad and ESD diodes"] + pll)


def _div_lines(ctx):
    """div's path: an edge (c0 falling) through cell 2's out inverter onto c3, the last tspc23
    cell's stage 3 and out inverter (tspc23.spice's sizes) onto f3, then the MMD's own buffer and
    div's wire loads, read from mmd.spice and pll.spice; the PFD's div input is node div."""
    mmd = _netlist_lines(ctx, "circuits/mmd.spice",
                         ["Cwc3", "Cwf3", "XNd1", "XPd1", "XNd2", "XPd2", "XNd3", "XPd3", "XNd4",
                          "XPd4", "Cwdiv"], {})
    pll = _netlist_lines(ctx, "circuits/pll.spice", ["Cwdiv"], {})
    pll = [pll[0].replace("Cwdiv", "Cwdivp", 1)]
    n, p = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    j1 = "ad=0.29 as=0.29 pd=2.58 ps=2.58"
    j2 = "ad=0.58 as=0.58 pd=4.58 ps=4.58"
    j15 = "ad=0.435 as=0.435 pd=3.58 ps=3.58"
    return "\n".join([
        "* cell 2's out inverter (tspc23: N 1, P 2 um) drives c3, the last cell's clock",
        f"XNc2 c3 c0 0 0 {n} W=1 L=0.15 {j1}",
        f"XPc2 c3 c0 vdd vdd {p} W=2 L=0.15 {j2}",
        "* the last cell's stage 3: fb falls through the series pair when c3 rises (tspc23's XN3a",
        "* on the clock, XN3b on n2f, high in that phase), rises through XP3 (2 um)",
        f"XP3s fb c3 vdd vdd {p} W=2 L=0.15 {j2}",
        f"XN3as fb c3 e2 0 {n} W=1.5 L=0.15 {j15}",
        f"XN3bs e2 vdd 0 0 {n} W=1.5 L=0.15 {j15}",
        "* wire load: fb (tspc23's CWfb)",
        "Cwfb fb 0 5f",
        "* the last cell's out inverter (N 1, P 2 um) onto f3",
        f"XNos f3 fb 0 0 {n} W=1 L=0.15 {j1}",
        f"XPos f3 fb vdd vdd {p} W=2 L=0.15 {j2}",
        "* f3's load inside the cell: its M flop's first gates (N 1, P 2 um), as a dummy inverter",
        f"XNms f3m f3 0 0 {n} W=1 L=0.15 {j1}",
        f"XPms f3m f3 vdd vdd {p} W=2 L=0.15 {j2}",
        "* the MMD's own lines (mmd.spice: c3's and f3's wires, the div buffer, div's wire) and pll.spice's wire on div"]
        + mmd + pll)


def ref_src(v, offs):
    """ref's source, one rising edge a cycle (ramp midpoints at T_FIRST + k T_REF): idle at v/2,
    down to 0 at T_PRE, then the clock."""
    h = REF_RAMP / 2
    pts = [(0, v / 2), (T_PRE, v / 2), (T_PRE + h, 0)]
    for k in range(len(offs)):
        t = T_FIRST + k * T_REF
        pts += [(t - h, 0), (t + h, v), (t + T_REF / 2 - h, v), (t + T_REF / 2 + h, 0)]
    return pts


def div_src(v, offs, align):
    """div's edge source c0 (div rises when c0 falls): its falling midpoints at T_FIRST + k T_REF
    + align + offs[k]; align puts div's edge at the PFD's input on ref's at zero offset."""
    h = T_EDGE / 2
    pts = [(0, v)]
    for k, o in enumerate(offs):
        t = T_FIRST + k * T_REF + align + o
        pts += [(t - h, v), (t + h, 0), (t + T_REF / 2 - h, 0), (t + T_REF / 2 + h, v)]
    return pts


def _paths_deck(ctx):
    """The paths alone into the PFD's inputs (PFD held reset: its clock pins load them as in a
    run): each path's delay from its source's midpoint, and the edges at the PFD's inputs."""
    v = ctx.vdd
    offs = [0.0, 0.0]
    t1 = T_FIRST + T_REF                     # the second edge is measured
    m = [f"meas tran tr when v(refi)={v / 2} rise=1 td={t1 - 1e-9:g}",
         f"meas tran td when v(div)={v / 2} rise=1 td={t1 - 1e-9:g}",
         f"meas tran tfr when v(refi)={v / 2} fall=1 td={t1 + 1e-9:g}",
         f"meas tran tfd when v(div)={v / 2} fall=1 td={t1 + 1e-9:g}"]
    for nd in ("refi", "div"):
        m += [f"meas tran {nd}_r2 when v({nd})={0.2 * v} rise=1 td={t1 - 1e-9:g}",
              f"meas tran {nd}_r8 when v({nd})={0.8 * v} rise=1 td={t1 - 1e-9:g}",
              f"meas tran {nd}_f8 when v({nd})={0.8 * v} fall=1 td={t1 + 1e-9:g}",
              f"meas tran {nd}_f2 when v({nd})={0.2 * v} fall=1 td={t1 + 1e-9:g}"]
    m.append(f"meas tran irx avg i(vddr) from={t1 - 2e-9:g} to={t1 + T_REF - 2e-9:g}")
    body = f"""* ref and div paths into the PFD's inputs (PFD held reset)
Vdd vdd 0 {v}
Vddr vddr 0 {v}
Ven en 0 0
Vrs rs 0 {_pwl(ref_src(v, offs))}
Vds c0 0 {_pwl(div_src(v, offs, 0.0))}
{_ref_lines(ctx).replace("Xrx vdd 0 ", "Xrx vddr 0 ")}
{_div_lines(ctx)}
Xp vdd 0 en refi div up upb dn dnb refd divd upl dnl pfd
{pfd_pump_loads()}
.option method=trap
.control
tran 2p {t1 + T_REF - 1e-9:g} 0 5p
{chr(10).join(m)}
.endc"""
    expect = ["tr", "td", "tfr", "tfd", "irx"] + [f"{nd}_{e}" for nd in ("refi", "div")
                                                   for e in ("r2", "r8", "f8", "f2")]
    return ("pump_paths", body, expect, ())


def path_figures(r, t_edge):
    """From the paths deck: each path's delay (source midpoint at t_edge to its PFD input at
    vdd/2), the 20-80 % rise and fall at the PFD's inputs, their differences (ref - div), ref's
    duty at the PFD, and align = ref's delay - div's."""
    out = {}
    d_ref = fig(r, "tr") - t_edge
    d_div = fig(r, "td") - t_edge
    if not (0 < d_ref < T_REF / 2 and 0 < d_div < T_REF / 2):
        raise BenchError(f"pump_paths: path delays {d_ref * 1e12:.1f} / {d_div * 1e12:.1f} ps "
                         "are not within half a period after their edges")
    for nd, tag in (("refi", "ref"), ("div", "div")):
        rise = fig(r, f"{nd}_r8") - fig(r, f"{nd}_r2")
        fall = fig(r, f"{nd}_f2") - fig(r, f"{nd}_f8")
        if not (rise > 0 and fall > 0):
            raise BenchError(f"pump_paths: {tag}'s edges at the PFD read {rise * 1e12:.1f} / "
                             f"{fall * 1e12:.1f} ps (20-80 %): crossings out of order")
        out[f"pfd_{tag}_rise_ps"] = rise * 1e12
        out[f"pfd_{tag}_fall_ps"] = fall * 1e12
    out["pfd_edge_rise_diff_ps"] = out["pfd_ref_rise_ps"] - out["pfd_div_rise_ps"]
    out["pfd_edge_fall_diff_ps"] = out["pfd_ref_fall_ps"] - out["pfd_div_fall_ps"]
    high = fig(r, "tfr") - fig(r, "tr")
    if not 0 < high < T_REF:
        raise BenchError(f"pump_paths: ref's high time at the PFD reads {high * 1e12:.1f} ps")
    out["refrx_duty_pct"] = 100 * high / T_REF
    out["refrx_delay_ps"] = d_ref * 1e12
    out["div_path_delay_ps"] = d_div * 1e12
    out["align"] = d_ref - d_div
    return out


def _pfd_deck_real(ctx, align):
    """(b) on the real paths: reset overlap with ref's and div's edges coincident at the PFD's
    inputs, refd and divd delays from the PFD's inputs, power of the PFD and of the receiver."""
    v = ctx.vdd
    n = 6
    # two cycles more for the lock detector's taps: div LD_OFFSET late, then LD_OFFSET early
    offs = [0.0] * n + [LD_OFFSET, -LD_OFFSET]
    t3 = T_FIRST + 3 * T_REF                 # the fourth edge (en released on the first)
    tl, te = T_FIRST + n * T_REF, T_FIRST + (n + 1) * T_REF   # ref's edges of those two cycles
    body = f"""Vdd vdd 0 {v}
Vddp vddp 0 {v}
Vddr vddr 0 {v}
Ven en 0 PWL(0 0 3n 0 3.05n {v})
Vrs rs 0 {_pwl(ref_src(v, offs))}
Vds c0 0 {_pwl(div_src(v, offs, align))}
{_ref_lines(ctx).replace("Xrx vdd 0 ", "Xrx vddr 0 ")}
{_div_lines(ctx)}
Xp vddp 0 en refi div up upb dn dnb refd divd upl dnl pfd
* the real pump as the load of up/upb/dn/dnb, with 20 fF of wire on each
Iib ib 0 20u
Vcp vcp 0 {v / 2}
Xcp vdd 0 up upb dn dnb 0 ib vdd 0 vcp cp
{pfd_pump_loads()}
.option method=trap
.control
tran 2p {T_FIRST + (n + 2) * T_REF - 5e-9:g}
meas tran tu_r when v(up)={v / 2} rise=1 td={t3 - 1e-9:g}
meas tran td_r when v(dn)={v / 2} rise=1 td={t3 - 1e-9:g}
meas tran tu_f when v(up)={v / 2} fall=1 td={t3 - 1e-9:g}
meas tran td_f when v(dn)={v / 2} fall=1 td={t3 - 1e-9:g}
meas tran tin_r when v(refi)={v / 2} rise=1 td={t3 - 1e-9:g}
meas tran tin_d when v(div)={v / 2} rise=1 td={t3 - 1e-9:g}
meas tran refd_d trig v(refi) val={v / 2} rise=1 td={t3 - 1e-9:g} targ v(refd) val={v / 2} rise=1 td={t3 - 1e-9:g}
meas tran divd_d trig v(div) val={v / 2} rise=1 td={t3 - 1e-9:g} targ v(divd) val={v / 2} rise=1 td={t3 - 1e-9:g}
meas tran ipfd avg i(vddp) from={T_FIRST + T_REF - 2e-9:g} to={T_FIRST + 5 * T_REF - 2e-9:g}
meas tran irx avg i(vddr) from={T_FIRST + T_REF - 2e-9:g} to={T_FIRST + 5 * T_REF - 2e-9:g}
{chr(10).join(ld_meas(v, tl, te))}
.endc"""
    expect = ["tu_r", "td_r", "tu_f", "td_f", "tin_r", "tin_d", "refd_d", "divd_d", "ipfd", "irx",
              *LD_FIGS]
    return ("pump_pfd", body, expect, ())


def _lin_deck(ctx, tag, level, name, offsets, align):
    """(d): pfd + pump + filter at one vcp level, div offset from ref by each of offsets (ps)
    at the PFD's inputs, ref and div on their real paths."""
    v = ctx.vdd
    vc = v / 2 if level is None else level
    offs = [0.0] * N_WARM + [o * 1e-12 for o in offsets for _ in range(N_HOLD)]
    meas = []
    for j in range(len(offsets)):
        k = N_WARM + j * N_HOLD + N_HOLD - 1
        t = T_FIRST + k * T_REF
        meas += [f"meas tran q{j} integ i(vm) from={t - 2e-9:g} to={t - 2e-9 + T_REF:g}",
                 f"meas tran xr{j} when v(refi)={v / 2} rise=1 td={t - 1e-9:g}",
                 f"meas tran xd{j} when v(div)={v / 2} rise=1 td={t - 1e-9:g}"]
    tstop = T_FIRST + (len(offs) - 1) * T_REF + T_REF - 2e-9
    body = f"""* linearity at vcp = {vc:.3g} V ({name} offsets): pfd, pump (code 01, real bias), filter
Vdd vdd 0 {v}
{_bias_lines()}
Ven en 0 PWL(0 0 3n 0 3.05n {v})
Vrs rs 0 {_pwl(ref_src(v, offs))}
Vds c0 0 {_pwl(div_src(v, offs, align))}
* ref through its source impedance, pad and receiver; div through the MMD's last stages
{_ref_lines(ctx)}
{_div_lines(ctx)}
Xp vdd 0 en refi div up upb dn dnb refd divd upl dnl pfd
Crd refd 0 25f
Cdd divd 0 25f
Cul upl 0 25f
Cdl dnl 0 25f
Xcp vdd 0 up upb dn dnb 0 ibcp vdd 0 vcpp cp
* the pump's output current into the filter
Vm vcpp vcp 0
Xf 0 vcp vctrl lpf
* the varactors' load on vctrl
Cvar vctrl 0 {CVAR}
.ic v(vcp)={vc} v(xf.nz)={vc} v(vctrl)={vc}
* chgtol: a cycle's charge must be right to a tenth of a fC (the default 1e-14 C is 10 fC)
.option method=trap chgtol=1e-16
.control
tran 5p {tstop:g} 0 20p
{chr(10).join(meas)}
meas tran vcp_end find v(vcp) at={tstop:g}
.endc"""
    expect = [f"{c}{j}" for j in range(len(offsets)) for c in ("q", "xr", "xd")] + ["vcp_end"]
    return (f"pump_lin_{tag}_{name}", body, expect, ())


# ---- the arithmetic of the figures (tests/test_pump.py) ----

def currents(r, n_levels, n_all=11):
    """(a): up and dn currents in uA (iupK / idnK from the deck, dn negative there), the mismatch
    in % over the first n_levels (the vcp sweep), and Icp (mean of up and dn at index n_levels)."""
    iup = [fig(r, f"iup{k}") * 1e6 for k in range(n_all)]
    idn = [-fig(r, f"idn{k}") * 1e6 for k in range(n_all)]
    if min(iup + idn) <= 0:
        raise BenchError("pump_dc: a pump current has the wrong sign or is zero")
    mism = [100 * abs(u - d) / ((u + d) / 2) for u, d in zip(iup[:n_levels], idn[:n_levels])]
    icp = (iup[n_levels] + idn[n_levels]) / 2
    return iup, idn, mism, icp


def reset_overlap(tu_r, td_r, tu_f, td_f):
    """The time up and dn are both high: the earlier fall less the later rise (0 or less: none)."""
    for nm, a, b in (("up", tu_r, tu_f), ("dn", td_r, td_f)):
        if not b > a:
            raise BenchError(f"pump_pfd: {nm} falls ({b:.4g}) before it rises ({a:.4g})")
    return min(tu_f, td_f) - max(tu_r, td_r)


def delay_diff(refd, divd):
    """|refd delay - divd delay|; each delay must be positive."""
    if not (refd > 0 and divd > 0):
        raise BenchError(f"pump_pfd: refd / divd delays {refd:.4g} / {divd:.4g} s")
    return abs(refd - divd)


# the lock detector's taps: measured with div LD_OFFSET late (up's tap) and early (dn's tap), so
# that each pulse is wide; on coincident edges a tap may swallow the short overlap, which the lock
# detector reads as a clean cycle, as it is
LD_OFFSET = 300e-12
LD_FIGS = ["tu_r_l", "tu_f_l", "tul_r_l", "tul_f_l", "trd_l", "tir_l", "tid_l",
           "td_r_e", "td_f_e", "tdl_r_e", "tdl_f_e", "tdd_e", "tir_e", "tid_e"]


def ld_meas(v, tl, te):
    """The taps' meas lines: the cycle whose ref edge is at tl (div late) for up and upl, refd and
    the PFD's inputs; the one at te (div early) for dn and dnl, divd and the inputs. Names end in
    _l and _e where up's and dn's own (tu_r, ...) would repeat the coincident cycle's."""
    h = f"{v / 2}"
    m = []
    for nd, nm, k, t in (("up", "tu", "l", tl), ("upl", "tul", "l", tl),
                         ("dn", "td", "e", te), ("dnl", "tdl", "e", te)):
        m += [f"meas tran {nm}_r_{k} when v({nd})={h} rise=1 td={t - 1e-9:g}",
              f"meas tran {nm}_f_{k} when v({nd})={h} fall=1 td={t - 1e-9:g}"]
    m += [f"meas tran trd_l when v(refd)={h} rise=1 td={tl - 1e-9:g}",
          f"meas tran tdd_e when v(divd)={h} rise=1 td={te - 1e-9:g}"]
    for tag, t in (("l", tl), ("e", te)):
        m += [f"meas tran tir_{tag} when v(refi)={h} rise=1 td={t - 1e-9:g}",
              f"meas tran tid_{tag} when v(div)={h} rise=1 td={t - 1e-9:g}"]
    return m


def ld_taps(r):
    """(b): the lock detector's taps. up's tap on the cycle with div late (suffix _l), dn's on the
    one with div early (_e). Each tap's edges against its output's (upl's rise less up's, fall
    less fall; the taps start from the flops' q, ahead of the output drivers, so either sign may
    come), and the window: the lag of div at which upl's fall meets refd's rise, that is the lag
    of that cycle (div's input edge less ref's) plus refd's rise less upl's fall; for dn, the lead
    (ref's less div's) plus divd's rise less dnl's fall. A lag (lead) beyond the window leaves
    upl (dnl) high at refd (divd), and lock_det counts the cycle unclean. A tap whose edges lie
    0.5 ns or more from its output's, which falls before it rises (an inverted or foreign
    signal), or which is still high at the sample of that cycle is an error."""
    out = {}
    for nm, a, b, d, k, sign in (("upl", "tu", "tul", "trd", "l", 1), ("dnl", "td", "tdl", "tdd", "e", -1)):
        g = lambda x: fig(r, f"{x}_{k}")
        rise, fall = g(f"{b}_r") - g(f"{a}_r"), g(f"{b}_f") - g(f"{a}_f")
        hi = g(f"{b}_f") - g(f"{b}_r")
        if not (abs(rise) < 0.5e-9 and abs(fall) < 0.5e-9 and hi > 0):
            raise BenchError(f"pump_pfd: {nm} is not a copy of its output: edges {rise * 1e12:.1f} / "
                             f"{fall * 1e12:.1f} ps from its (rise / fall), high {hi * 1e12:.1f} ps")
        margin = g(d) - g(f"{b}_f")
        if margin <= 0:
            raise BenchError(f"pump_pfd: {nm} is still high at the lock detector's sample "
                             f"({margin * 1e12:.1f} ps) with div {LD_OFFSET * 1e12:.0f} ps off")
        off = sign * (g("tid") - g("tir"))
        if not 0 < off < 2 * LD_OFFSET:
            raise BenchError(f"pump_pfd: div is {off * 1e12:.1f} ps {'late' if sign > 0 else 'early'} "
                             f"at the PFD's inputs in {nm}'s cycle, not about {LD_OFFSET * 1e12:.0f}")
        out[nm] = (rise, fall, off + margin)
    return out


def dump_worst(r, n_codes):
    """(c): per code the larger of the up- and dn-pulse deviations (mV), and their largest."""
    per = [max(fig(r, f"du{k}"), fig(r, f"dd{k}")) * 1e3 for k in range(n_codes)]
    if min(per) < 0:
        raise BenchError("pump_hold: a deviation reads negative")
    return per, max(per)


def _fit(xs, ys):
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    return my - b * mx, b


def lin_fit(xs, qs):
    """Least-squares line q = a + b x; at least three points over two offsets, b > 0 (div late
    charges vcp up)."""
    if len(xs) != len(qs) or len(xs) < 3 or len(set(xs)) < 2:
        raise BenchError(f"linearity: {len(xs)} offsets for {len(qs)} charges: cannot fit a line")
    a, b = _fit(xs, qs)
    if not b > 0:
        raise BenchError(f"linearity: charge against offset has slope {b:.4g} A (must be > 0)")
    return a, b


def lin_dev_pct(xs, qs, a, b, full):
    """Largest |q - (a + b x)| over |x| <= 0.5 ns, as a share (%) of full = Icp x 0.5 ns."""
    if not full > 0:
        raise BenchError(f"linearity: full-scale charge {full:.4g} C")
    dev = [abs(q - (a + b * x)) for x, q in zip(xs, qs) if abs(x) <= 0.5e-9 + 1e-15]
    if not dev:
        raise BenchError("linearity: no offset within 0.5 ns")
    return max(dev) / full * 100


def zero_charge(xs, qs, span=ZERO_FIT_PS * 1e-12):
    """The zero-charge offset and where it came from: the intercept -a/b of a line fit of charge
    against offset over the offsets within span (s) of zero ("small"); where those show under half
    the gain of the line over all offsets (a dead zone as wide as they are, whose flat charge has
    no intercept), the intercept of the line over all offsets ("all")."""
    pts = [(x, q) for x, q in zip(xs, qs) if abs(x) <= span]
    if len(pts) < 3:
        raise BenchError(f"zero charge: {len(pts)} offsets within {span * 1e12:g} ps, need 3")
    a, b = lin_fit(xs, qs)
    xs_s, qs_s = [p[0] for p in pts], [p[1] for p in pts]
    if len(set(xs_s)) < 2:
        raise BenchError("zero charge: the small offsets are all one")
    a_s, b_s = _fit(xs_s, qs_s)
    if b_s >= 0.5 * b:
        return -a_s / b_s, "small"
    return -a / b, "all"


def dead_zone(xs, qs, z):
    """The least distance d from the zero-charge offset z beyond which every tested charge has the
    sign of (offset - z): the largest |x - z| whose charge has the wrong sign (or is 0); 0 if none."""
    if len(xs) != len(qs) or not xs:
        raise BenchError(f"dead zone: {len(xs)} offsets for {len(qs)} charges")
    bad = [abs(x - z) for x, q in zip(xs, qs) if x != z and (q == 0 or (q > 0) != (x > z))]
    return max(bad) if bad else 0.0


def worst_abs(vals):
    """The value of largest magnitude, its sign kept."""
    if not vals:
        raise BenchError("worst of nothing")
    return max(vals, key=abs)


def lin_level(rs, sets, icp_ua):
    """(d) at one level, from its decks' figures rs (one per offset set in sets): the measured
    offsets (s) and charges (C), the line's gain (A), the deviation (%), the zero-charge offset
    (s) and the dead zone about it (s)."""
    xs, qs, nominal = [], [], []
    for r, offsets in zip(rs, sets):
        for j, o in enumerate(offsets):
            xs.append(fig(r, f"xd{j}") - fig(r, f"xr{j}"))
            qs.append(fig(r, f"q{j}"))
            nominal.append(o * 1e-12)
    for x, o in zip(xs, nominal):
        # the paths are aligned at the corner: a measured offset far from its nominal one means
        # an edge missed or a crossing of another cycle
        if abs(x - o) > 20e-12:
            raise BenchError(f"linearity: offset {o * 1e12:+.0f} ps measured as {x * 1e12:+.1f} ps "
                             "at the PFD's inputs")
    a, b = lin_fit(xs, qs)
    dev = lin_dev_pct(xs, qs, a, b, icp_ua * 1e-6 * 0.5e-9)
    z, src = zero_charge(xs, qs)
    return {"xs": xs, "qs": qs, "gain": b, "dev": dev, "zero": z, "zero_from": src,
            "dz": dead_zone(xs, qs, z)}


def jobs_before(ctx):
    """Decks that need nothing measured first: the pump's currents, the dump hold."""
    return ([("pump_dc", _pump_deck(ctx, _r1_line(ctx))[0],
              [f"iup{k}" for k in range(11)] + [f"idn{k}" for k in range(11)]
              + ["ir1", "ivcp_idle"], ())]
            + [_hold_deck(ctx, tag, lv) for tag, lv in HOLD_LEVELS])


def jobs_after(ctx, align):
    """Decks on the real paths, aligned by the paths deck: the linearity decks (the PFD deck is
    the pfd bench's, measure_pfd)."""
    return [_lin_deck(ctx, tag, lv, name, offs, align) for tag, lv in HOLD_LEVELS
            for name, offs in LIN_SETS]


def _dead_zone(offs, qs):
    """The least tested |offset| from which every larger offset's charge has the offset's sign
    (about zero offset; the blocks bench's model part takes its dead zone so)."""
    bad = [abs(o) for o, q in zip(offs, qs) if o != 0 and (q > 0) != (o > 0)]
    if not bad:
        return 0.0
    worst = max(bad)
    above = sorted({abs(o) for o in offs if abs(o) > worst})
    return float(above[0]) if above else 2.0 * max(abs(o) for o in offs)


PATH_FIGURES = ("refrx_delay_ps", "div_path_delay_ps", "pfd_ref_rise_ps", "pfd_div_rise_ps",
                "pfd_edge_rise_diff_ps", "pfd_ref_fall_ps", "pfd_div_fall_ps",
                "pfd_edge_fall_diff_ps", "refrx_duty_pct")


def _paths(ctx, before=()):
    """(p): the paths deck first (it aligns the others), the decks in before queued beside it;
    prints the paths' figures and returns them (align: ref's delay less div's, s)."""
    f_paths = submit(ctx, _paths_deck(ctx), prio=1e15)
    for j in before:
        submit(ctx, j)
    pf = path_figures(f_paths.result(), T_FIRST + T_REF)
    for k in PATH_FIGURES:
        show(k, pf[k])
    show("pfd_align_ps", pf["align"] * 1e12)
    return pf


def measure_pfd(ctx, prev):
    """The pfd bench: (p) the paths, then (b) the PFD deck on them. Apart from the pump bench's
    linearity decks, so that a fault of the PFD's reset reruns these two decks alone."""
    v = ctx.vdd
    pf = _paths(ctx)
    out = {k: pf[k] for k in PATH_FIGURES}
    r = run_many(ctx, [_pfd_deck_real(ctx, pf["align"])])[0]
    ov = reset_overlap(fig(r, "tu_r"), fig(r, "td_r"), fig(r, "tu_f"), fig(r, "td_f"))
    show("pfd_reset_ps", ov * 1e12)
    show("pfd_in_offset_ps", (fig(r, "tin_d") - fig(r, "tin_r")) * 1e12)
    show("pfd_refd_ns", fig(r, "refd_d") * 1e9)
    show("pfd_divd_ns", fig(r, "divd_d") * 1e9)
    diff = delay_diff(fig(r, "refd_d"), fig(r, "divd_d")) * 1e12
    show("pfd_refd_divd_diff_ps", diff)
    show("pfd_power_mw", abs(fig(r, "ipfd")) * v * 1e3)
    show("refrx_power_mw", abs(fig(r, "irx")) * v * 1e3)
    taps = ld_taps(r)
    for nm, (rise, fall, win) in taps.items():
        show(f"pfd_{nm}_rise_ps", rise * 1e12)
        show(f"pfd_{nm}_fall_ps", fall * 1e12)
        show(f"pfd_{nm}_window_ns", win * 1e9)
    show("pfd_ld_window_ns", min(w for _, _, w in taps.values()) * 1e9)
    out.update(pfd_reset_ps=ov * 1e12, pfd_refd_ns=r["refd_d"] * 1e9,
               pfd_divd_ns=r["divd_d"] * 1e9, pfd_refd_divd_diff_ps=diff,
               pfd_power_mw=abs(r["ipfd"]) * v * 1e3, refrx_power_mw=abs(r["irx"]) * v * 1e3)
    return out


def measure(ctx, prev):
    """The pump bench: (p) the paths, (a) the pump's currents, (c) the dump hold, (d) linearity."""
    v = ctx.vdd
    before = jobs_before(ctx)
    pf = _paths(ctx, before)
    align = pf["align"]
    after = jobs_after(ctx, align)
    res = run_many(ctx, before + after)
    out = {k: pf[k] for k in PATH_FIGURES}
    nl = len(VCP_LEVELS)

    # (a) pump currents
    r = res[0]
    iup, idn, mism, icp = currents(r, nl)
    for vc, u, d in zip(VCP_LEVELS, iup, idn):
        print(f"pump: vcp {vc:.2f} V  up {u:.2f} uA  dn {d:.2f} uA", flush=True)
    r1 = 1.0 / abs(fig(r, "ir1"))
    show("icp_up_ua", iup[nl])
    show("icp_dn_ua", idn[nl])
    show("cp_mismatch_pct", max(mism))
    for j, name in enumerate(["00", "10", "11"]):
        k = nl + 1 + j
        show(f"icp_{name}_ua", (iup[k] + idn[k]) / 2)
        out[f"icp_{name}_ua"] = (iup[k] + idn[k]) / 2
    show("r1_kohm", r1 / 1e3)
    show("icp_r1_v", icp * 1e-6 * r1)
    cpw = abs(fig(r, "ivcp_idle")) * v * 1e3
    show("cp_power_mw", cpw)
    out.update(icp_up_ua=iup[nl], icp_dn_ua=idn[nl], cp_mismatch_pct=max(mism),
               r1_kohm=r1 / 1e3, icp_r1_v=icp * 1e-6 * r1, cp_power_mw=cpw, icp_ua=icp)

    # (c) dump hold
    worst = 0.0
    for (tag, _), r in zip(HOLD_LEVELS, res[1:4]):
        per, w = dump_worst(r, len(CODES))
        print(f"pump: dump hold at vcp {tag}: " + ", ".join(
            f"code {c[0]} up {r[f'du{k}'] * 1e3:.1f} dn {r[f'dd{k}'] * 1e3:.1f} mV"
            for k, c in enumerate(CODES)), flush=True)
        show(f"cp_dump_dev_{tag}_mv", w)
        out[f"cp_dump_dev_{tag}_mv"] = w
        worst = max(worst, w)
    show("cp_dump_dev_mv", worst)
    out["cp_dump_dev_mv"] = worst

    # (d) linearity, zero-charge offset and dead zone about it
    gains, devs, zs, dzs = [], [], [], []
    ns = len(LIN_SETS)
    for i, (tag, _) in enumerate(HOLD_LEVELS):
        rs = res[4 + i * ns: 4 + (i + 1) * ns]
        L = lin_level(rs, [s for _, s in LIN_SETS], icp)
        print(f"pump: linearity at vcp {tag} (vcp at the end {rs[-1]['vcp_end']:.4f} V; offset at "
              "the PFD's inputs: charge): " + ", ".join(
                  f"{x * 1e12:+.1f} ps {q * 1e15:+.2f} fC"
                  for x, q in sorted(zip(L["xs"], L["qs"]))), flush=True)
        if L["zero_from"] != "small":
            print(f"pump: at vcp {tag} the offsets within {ZERO_FIT_PS} ps show under half the "
                  "line's gain (a dead zone): the zero-charge offset is the line's over all offsets",
                  flush=True)
        show(f"cp_lin_gain_{tag}_ua", L["gain"] * 1e6)
        show(f"cp_lin_dev_{tag}_pct", L["dev"])
        show(f"pfd_zero_charge_{tag}_ps", L["zero"] * 1e12)
        show(f"pfd_dead_zone_{tag}_ps", L["dz"] * 1e12)
        out.update({f"cp_lin_gain_{tag}_ua": L["gain"] * 1e6, f"cp_lin_dev_{tag}_pct": L["dev"],
                    f"pfd_zero_charge_{tag}_ps": L["zero"] * 1e12,
                    f"pfd_dead_zone_{tag}_ps": L["dz"] * 1e12})
        gains.append(L["gain"] * 1e6)
        devs.append(L["dev"])
        zs.append(L["zero"] * 1e12)
        dzs.append(L["dz"] * 1e12)
    show("cp_lin_gain_ua", min(gains))
    show("cp_lin_dev_pct", max(devs))
    show("pfd_zero_charge_ps", worst_abs(zs))
    show("pfd_dead_zone_ps", max(dzs))
    out.update(cp_lin_gain_ua=min(gains), cp_lin_dev_pct=max(devs),
               pfd_zero_charge_ps=worst_abs(zs), pfd_dead_zone_ps=max(dzs))
    return out
