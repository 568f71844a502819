"""Output buffer bench (issue 7, R-7): the output path's cml2cmos on the tank at its smallest swing.

pll.spice drives Xbuf (cml2cmos, ib_buf) straight from the tank and loads its out with 20 fF of
wire and the duty corrector's input (bob with a 10 fF stub). Here the buffer and the whole
corrector (trim at mid-code 100000, chop 0, its integrator started at vc = 0.9 V, where a 50 %
input settles at tt) are driven through the tank's own impedance, in Norton form: on each side a
half of the differential tank from the pin to the tank's common mode (Rp/2, L/2 = 1 nH of the
coil's 2 nH, and 2C with C resonating 2 nH at the test frequency), and a sine current of
+/- 2 Vs / Rp into the two pins. Rp = vco_rp_ohm, Vs = vco_swing_min_v and the common mode
vco_swing_cm_v come from the VCO part at the same corner (prev["vco"]): the tank's swing, common
mode and parallel resistance where the swing is least over all bands at vctrl 0.4 and 1.3 V. A
first deck at each frequency finds the swing that the buffer's input loss leaves; a second, with
the current scaled by the ratio, gives the figures, at the swing printed.
Ideal 20 uA sinks on ib_buf and ib_dcc (the bias block's outputs; its own rows hold them).

Each deck runs 22 ns (the tank rings up in about 1 ns at Q 7-8; the buffer's output settles in a
few cycles) at 200 steps a period (edges, as for jitter) and measures over the last 20 periods. Thresholds: the input at its differential zero
crossing, the output at vdd / 2.

Figures (printed), at 2.34 and 2.46 GHz (tags 2g34, 2g46), the VCO's required range:
  buf_duty_<tag>_pct     duty cycle of out (pll.spice's bo) at vdd/2, high time over the period:
                         50 % plus (mean falling delay - mean rising delay) / period
  buf_delay_<tag>_ps     mean of the rising and falling delays from the input's differential zero
                         crossing to out's crossing of vdd/2; taken within one period (the next
                         output edge of the same sense), which holds while the delay is under a
                         period (about 410-430 ps here)
  buf_swing_<tag>_v      single-ended peak that the input got, (max - min of inp) / 2
  buf_cm_<tag>_v         the input's common mode that it got
  buf_dcc_cin_ff         the corrector's input load on out: charge into it over a rising edge over
                         the edge's voltage step, at 2.34 GHz (the VCO decks carry it as Cdccin)
"""
import math

from spice import BenchError, run_many, show

FREQS = (("2g34", 2.34e9), ("2g46", 2.46e9))
L_DIFF = 2e-9          # the coil's differential inductance (coil.spice)
N_MEAS = 20            # periods measured
T_STOP = 22e-9
NEED = ("vco_rp_ohm", "vco_swing_min_v", "vco_swing_cm_v")


def deck(ctx, tag, f, rp, i_amp, cm, k):
    """One deck at f: Norton tank (rp, L, C at f) with a current of i_amp (A, peak) a side."""
    c_diff = 1 / ((2 * math.pi * f) ** 2 * L_DIFF)
    T = 1 / f
    ws = T_STOP - (N_MEAS + 2) * T
    vh = ctx.vdd / 2
    meas = []
    for j in range(1, N_MEAS + 1):
        meas.append(f"meas tran xr{j} when vin=0 rise={j} td={ws:.5e}")
        meas.append(f"meas tran xf{j} when vin=0 fall={j} td={ws:.5e}")
        meas.append(f"meas tran yr{j} when v(bo)={vh:.4f} rise=1 td=$&xr{j}")
        meas.append(f"meas tran yf{j} when v(bo)={vh:.4f} fall=1 td=$&xf{j}")
    # the corrector's input charge over one rising edge of bo, from a quarter period before it
    # to a quarter period after
    meas.append(f"meas tran qa when v(bo)={vh:.4f} rise=2 td={ws:.5e}")
    meas.append(f"let qt0 = qa - {T / 4:.5e}\nlet qt1 = qa + {T / 4:.5e}")
    meas.append("meas tran qin integ i(vpin) from=$&qt0 to=$&qt1")
    meas.append("meas tran vb0 find v(bo) at=$&qt0\nmeas tran vb1 find v(bo) at=$&qt1")
    meas.append('let cin = qin / (vb1 - vb0) * 1e15\necho "cin_ff = $&cin"')
    expect = [f"{p}{j}" for j in range(1, N_MEAS + 1) for p in ("xr", "xf", "yr", "yf")]
    expect += ["sw", "cmg", "cin_ff"]
    body = f"""Vdd vdd 0 {{vdd}}
* bias: ideal 20 uA sinks, as the bias block's ib_buf and ib_dcc
Iibbuf ib_buf 0 20u
Iibdcc ib_dcc 0 20u
* ---- the tank, Norton form: Rp {rp:.1f} ohm, L 2 nH and C {c_diff * 1e12:.4f} pF differential, resonant at
* {f / 1e9:.2f} GHz, split in halves from each pin to the common mode {cm:.4f} V
Vcm tcm 0 {cm:.5f}
Rtp tp tcm {rp / 2:.3f}
Ltp tp tcm {L_DIFF / 2:.4e}
Ctp tp tcm {2 * c_diff:.5e}
Rtn tn tcm {rp / 2:.3f}
Ltn tn tcm {L_DIFF / 2:.4e}
Ctn tn tcm {2 * c_diff:.5e}
* the pair's current, {i_amp * 1e3:.4f} mA peak into tp and out of tn
Iip tcm tp sin(0 {i_amp:.6e} {f:.6e})
Iin tn tcm sin(0 {i_amp:.6e} {f:.6e})
* ---- the output path as pll.spice has it ----
Xbuf vdd 0 ib_buf tp tn bo bob cml2cmos
* wire load: buffer to corrector (pll.spice's Cwbo), bob's stub (Cwbob)
Cwbo bo 0 20f
Cwbob bob 0 10f
* current probe into the corrector's input (0 V)
Vpin bo bo_dcc 0
* the corrector: trim 100000 (mid-code), chop 0
Xdcc vdd 0 ib_dcc bo_dcc 0 0 0 0 0 vdd 0 clk_out clk_outb cmp dcc
* load: the forwarded clock's driver, 100 fF on each output (pll.spice's Clout, Cloutb)
Clout clk_out 0 100f
Cloutb clk_outb 0 100f
* wire load: cmp to the logic (pll.spice's Cwcmp)
Cwcmp cmp 0 20f
* the integrator starts where a 50 % input settles at tt
.ic v(xdcc.vc)=0.9
.option method=trap
.control
set num_threads=1
tran {T / 200:.4e} {T_STOP:.4e} 0 {T / 200:.4e}
let vin = v(tp) - v(tn)
let vcmi = (v(tp) + v(tn)) / 2
meas tran vmx max v(tp) from={ws:.5e} to={T_STOP:.5e}
meas tran vmn min v(tp) from={ws:.5e} to={T_STOP:.5e}
meas tran cmg avg vcmi from={ws:.5e} to={T_STOP:.5e}
let swg = (vmx - vmn) / 2
echo "sw = $&swg"
echo "cmg = $&cmg"
{chr(10).join(meas)}
.endc
"""
    return (f"buf_{tag}_{k}", body, expect)


def figures(r, f):
    T = 1 / f
    rise = [r[f"yr{j}"] - r[f"xr{j}"] for j in range(1, N_MEAS + 1)]
    fall = [r[f"yf{j}"] - r[f"xf{j}"] for j in range(1, N_MEAS + 1)]
    per = (r[f"xr{N_MEAS}"] - r["xr1"]) / (N_MEAS - 1)
    if abs(per - T) > 0.01 * T:
        raise BenchError(f"buf at {f / 1e9:.2f} GHz: the input's period is {per * 1e12:.1f} ps")
    for d in rise + fall:
        if not 0 < d < T:
            raise BenchError(f"buf at {f / 1e9:.2f} GHz: an output edge {d * 1e12:.1f} ps after the input's")
    # the input is a sine about its differential zero: its falls lie half a period after its
    # rises, so out's high time is T/2 plus the falling delay less the rising one
    duty = 50 + 100 * (sum(fall) / len(fall) - sum(rise) / len(rise)) / T
    delay = (sum(rise) / len(rise) + sum(fall) / len(fall)) / 2
    return duty, delay


def measure(ctx, prev):
    vco = prev.get("vco")
    if not vco or any(k not in vco for k in NEED):
        raise BenchError(f"the vco part has not run (needs {', '.join(NEED)}): run it first")
    rp, vs, cm = vco["vco_rp_ohm"], vco["vco_swing_min_v"], vco["vco_swing_cm_v"]
    i0 = 2 * vs / rp
    first = run_many(ctx, [deck(ctx, tag, f, rp, i0, cm, 1) for tag, f in FREQS])
    second = []
    for (tag, f), r in zip(FREQS, first):
        if not r["sw"] > 0.2 * vs:
            raise BenchError(f"buf at {f / 1e9:.2f} GHz: the input swing is {r['sw']} V for {vs} V wanted")
        second.append(deck(ctx, tag, f, rp, i0 * vs / r["sw"], cm, 2))
    res = run_many(ctx, second)
    out = {}
    for (tag, f), r in zip(FREQS, res):
        duty, delay = figures(r, f)
        out[f"buf_duty_{tag}_pct"] = duty
        out[f"buf_delay_{tag}_ps"] = delay * 1e12
        out[f"buf_swing_{tag}_v"] = r["sw"]
        out[f"buf_cm_{tag}_v"] = r["cmg"]
    out["buf_dcc_cin_ff"] = res[0]["cin_ff"]
    for k, v in out.items():
        show(k, v)
    return out
