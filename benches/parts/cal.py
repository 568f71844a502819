"""Cal hold bench (DR-3): pfd + cp + lpf with cal = 1, ref at 100 MHz and div at 170 MHz (1.7 x
ref, the fastest band-search case), the bias ideal (20 uA sunk from the pump's ib).

Deck cal_en0: en = 0, cal = 1 (as the sequencer drives them in CAL). The filter starts from
vdd/2 on every capacitor (.ic), as the buffer leaves it once settled; the run lasts T_STOP, and
the figure is taken from T_FROM on, after the start has settled (the counts below).
cal_vcp_offset_mv = the largest |v(vcp) - vdd/2| there. Limit (DR-3): 10 mV.
Deck cal_en1: en = 1, cal = 1, the case that the SVA rule en = 0 whenever cal = 1 forbids: the
pfd runs and its up/dn edges reach the pump, which still steers both currents into the dump node.
cal_vcp_offset_en1_mv, the same measure.
Deck cal_rout: en = 0, cal = 1, 50 uA stepped into vcp at T_FROM; cal_rout_ohm = the change in
v(vcp) from just before the step to T_STOP, over 50 uA: the forcing impedance that the model holds
(DR-3: 100 ohm or less).
The figures name the deck and the corner they ran at.
"""
from spice import BenchError, pfd_pump_loads, run_many, show

# ref (10 ns) and div (5.882 ns) come back to the same phase every T_PAT: 10 ref and 17 div
# periods, the pattern of everything that the pfd and the pump's switches do to vcp
T_PAT = 100e-9
# The start, from vdd/2 on every node, settles within 4 patterns: the buffer's loop takes vcp to
# its offset within 5 uV by 300 ns at tt and ff and by 400 ns at ss (scratch decks of this part
# with v(vcp) written out, 3 us, each corner). What moves after that is C1 charging through R1
# (8.5 k x 150 p = 1.27 us) toward vcp's offset: the current through R1 moves vcp by under 1 uV
# from 0.5 us on (0.1 % of the figure), so the window from 5 patterns holds the figure, and its
# 7 patterns show it repeat. cal_rout: after the 50 uA step the loop rings and settles within
# 0.1 % by 500 ns at ss (32.40 ohm at 500 ns, 32.42 at 1.5 us; at 300 ns still 33.9), sooner at tt
# and ff; T_STOP leaves it 700 ns. The former 3 us decks (window 1-3 us, step at 1.5 us) and
# these read the same figures within 0.2 % at every corner.
T_FROM = 5 * T_PAT
T_STOP = 12 * T_PAT


def _deck(ctx, en, itest):
    v = ctx.vdd
    h = v / 2
    step = f"Itest 0 vcp PWL(0 0 {T_FROM:g} 0 {T_FROM + 10e-9:g} {itest})" if itest else ""
    return f"""Vdd vdd 0 {v}
Ven en 0 {v if en else 0}
Vcal cal 0 {v}
Vref ref 0 PULSE(0 {v} 2n 30p 30p 4.97n 10n)
* div at 170 MHz: 5.882 ns period
Vdiv div 0 PULSE(0 {v} 2.3n 30p 30p 2.911n 5.882n)
Xp vdd 0 en ref div up upb dn dnb refd divd upl dnl pfd
* the bias, ideal: 20 uA sunk from the pump's ib
Iib ib 0 20u
Xcp vdd 0 up upb dn dnb cal ib vdd 0 vcp cp
Xl 0 vcp vctrl lpf
{step}
* wire load
Cwv vcp 0 50f
{pfd_pump_loads()}
.ic v(vcp)={h} v(vctrl)={h} v(xl.nz)={h} v(xcp.dump)={h}
.option method=trap
.control
tran 10p {T_STOP:g} 0 100p
meas tran vmax max v(vcp) from={T_FROM:g} to={T_STOP:g}
meas tran vmin min v(vcp) from={T_FROM:g} to={T_STOP:g}
meas tran vpre find v(vcp) at={T_FROM - 10e-9:g}
meas tran vend find v(vcp) at={T_STOP:g}
.endc"""


def jobs(ctx):
    """The part's decks; they need nothing from the other parts (the part starts with the
    bench, beside the VCO part: benches/bench.py, NEEDS)."""
    return [("cal_en0", _deck(ctx, 0, 0), ["vmax", "vmin"], ()),
            ("cal_en1", _deck(ctx, 1, 0), ["vmax", "vmin"], ()),
            ("cal_rout", _deck(ctx, 0, 50e-6), ["vpre", "vend"], ())]


def _offsets(ctx, r0, r1):
    h = ctx.vdd / 2
    off0 = 1e3 * max(abs(r0["vmax"] - h), abs(r0["vmin"] - h))
    off1 = 1e3 * max(abs(r1["vmax"] - h), abs(r1["vmin"] - h))
    show("cal_vcp_offset_mv", off0)
    show("cal_vcp_offset_en1_mv", off1)
    return {"cal_vcp_offset_mv": off0, "cal_vcp_offset_en1_mv": off1}


def _rout(rr):
    rout = (rr["vend"] - rr["vpre"]) / 50e-6
    if rout <= 0:
        raise BenchError("cal_rout: v(vcp) did not rise with current pushed into it")
    show("cal_rout_ohm", rout)
    return {"cal_rout_ohm": rout}


def measure(ctx, prev):
    """All three decks (`bench.py part cal`, the corner crossings)."""
    r0, r1, rr = run_many(ctx, jobs(ctx))
    return {**_offsets(ctx, r0, r1), **_rout(rr)}


def measure_rout(ctx, prev):
    """The blocks bench's cal part: the forcing impedance alone, which the model takes (r_cal)."""
    (rr,) = run_many(ctx, jobs(ctx)[2:])
    return _rout(rr)


def measure_hold(ctx, prev):
    """The hold bench's cal part: vcp's offsets with en = 0 and en = 1."""
    r0, r1 = run_many(ctx, jobs(ctx)[:2])
    return _offsets(ctx, r0, r1)
