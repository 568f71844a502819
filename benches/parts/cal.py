"""Cal hold bench (DR-3): pfd + cp + lpf with cal = 1, ref at 100 MHz and div at 170 MHz (1.7 x
ref, the fastest band-search case), the bias ideal (20 uA sunk from the pump's ib).

Deck cal_en0: en = 0, cal = 1 (as the sequencer drives them in CAL). The filter starts from
vdd/2 on every capacitor (.ic), as the buffer leaves it once settled; the run lasts 3 us, and the
figure is taken over the last 2 us, after the start has settled. cal_vcp_offset_mv = the largest
|v(vcp) - vdd/2| there. Limit (DR-3): 10 mV.
Deck cal_en1: en = 1, cal = 1, the case that the SVA rule en = 0 whenever cal = 1 forbids: the
pfd runs and its up/dn edges reach the pump, which still steers both currents into the dump node.
cal_vcp_offset_en1_mv, the same measure.
Deck cal_rout: en = 0, cal = 1, 50 uA stepped into vcp at 1.5 us; cal_rout_ohm = the change in
v(vcp) at 3 us over 50 uA: the forcing impedance that the model holds (DR-3: 100 ohm or less).
The figures name the deck and the corner they ran at.
"""
from spice import BenchError, pfd_pump_loads, run_many, show

T_STOP = 3e-6
T_FROM = 1e-6


def _deck(ctx, en, itest):
    v = ctx.vdd
    h = v / 2
    step = f"Itest 0 vcp PWL(0 0 1.5u 0 1.51u {itest})" if itest else ""
    return f"""Vdd vdd 0 {v}
Ven en 0 {v if en else 0}
Vcal cal 0 {v}
Vref ref 0 PULSE(0 {v} 2n 30p 30p 4.97n 10n)
* div at 170 MHz: 5.882 ns period
Vdiv div 0 PULSE(0 {v} 2.3n 30p 30p 2.911n 5.882n)
Xp vdd 0 en ref div up upb dn dnb refd divd pfd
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
meas tran vpre find v(vcp) at=1.49u
meas tran vend find v(vcp) at={T_STOP:g}
.endc"""


def jobs(ctx):
    """The part's decks; they need nothing from the other parts (the divider part queues them
    ahead, spice.prefetch)."""
    return [("cal_en0", _deck(ctx, 0, 0), ["vmax", "vmin"], ()),
            ("cal_en1", _deck(ctx, 1, 0), ["vmax", "vmin"], ()),
            ("cal_rout", _deck(ctx, 0, 50e-6), ["vpre", "vend"], ())]


def measure(ctx, prev):
    h = ctx.vdd / 2
    r0, r1, rr = run_many(ctx, jobs(ctx))
    off0 = 1e3 * max(abs(r0["vmax"] - h), abs(r0["vmin"] - h))
    off1 = 1e3 * max(abs(r1["vmax"] - h), abs(r1["vmin"] - h))
    rout = (rr["vend"] - rr["vpre"]) / 50e-6
    if rout <= 0:
        raise BenchError("cal_rout: v(vcp) did not rise with current pushed into it")
    show("cal_vcp_offset_mv", off0)
    show("cal_vcp_offset_en1_mv", off1)
    show("cal_rout_ohm", rout)
    return {"cal_vcp_offset_mv": off0, "cal_vcp_offset_en1_mv": off1, "cal_rout_ohm": rout}
