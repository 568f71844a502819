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
The duty error gain (design review R-18), at 2.34 GHz with the drive of the 2g34 figure deck:
  buf_duty_gain          (out's duty at a 55 % input - at a 45 % input) / (the input's duty at 55 % -
                         at 45 %), both read from the decks' crossings; 1 keeps the tank's duty
                         error, a negative figure reverses it
  buf_duty_in45_pct, buf_duty_in55_pct, buf_duty_out45_pct, buf_duty_out55_pct  the four duties
The input's duty is that of the tank's own waveform, a second harmonic in phase with the cosine
of twice the fundamental's angle: inp - inn = 2 Vs (sin wt + b cos 2wt) is above 0 V for
50 - asin(s) / pi % of a period with s the root of 2 b s^2 - s - b = 0, so that a duty D asks
b = -sin(phi) / cos(2 phi), phi = pi (0.5 - D / 100) (b = -/+0.1645 for 45 / 55 %). It stands in
series between each pin and the buffer's input (+b Vs cos 2wt on inp, -b Vs cos 2wt on inn): a
waveform whose average is 0 V, so that a coupling capacitor passes its duty. An offset in series
(the duty bench's form before R-18) would stand for an offset of the buffer's input pair in front
of it, which the buffer's input coupling blocks: its own pair's offset lies behind that coupling,
in the mismatch bench (bufmm) instead.
The mismatch bench `bufmm` (measure_mm): one sample a run at tt, the figure deck at 2.40 GHz at
50 % in, tag 2g40 (buf_duty_2g40_pct), at the swing budget's floor, 0.67 x 0.25 V a side (design
review R-16: the tank swings 0.25 V a side or more, its loads work at 0.67 of it), Rp and the
common mode of the tt tank from tests/cases/divmm_tank.txt (the divider's mismatch bench's table,
written by the blocks bench's div part at tt). Benches share no results: the VCO's own decks
would add about a minute a sample and fold the VCO's mismatch into a figure of the buffer's.
"""
import math

from spice import BenchError, run_many, show


FREQS = (("2g34", 2.34e9), ("2g46", 2.46e9))
L_DIFF = 2e-9          # the coil's differential inductance (coil.spice)
N_MEAS = 20            # periods measured
T_STOP = 22e-9
NEED = ("vco_rp_ohm", "vco_swing_min_v", "vco_swing_cm_v")
GAIN_DUTIES = (45.0, 55.0)   # the tank's duty in the gain decks, %
MM_F = 2.40e9          # the mismatch bench's frequency
MM_SWING = 0.67 * 0.25  # the swing budget's floor, V a side


def h2_ratio(duty):
    """b of inp - inn = 2 Vs (sin wt + b cos 2wt) whose share of a period above 0 V is duty %."""
    phi = math.pi * (0.5 - duty / 100)
    return -math.sin(phi) / math.cos(2 * phi)


def deck(ctx, tag, f, rp, i_amp, cm, k, duty_in=None, vs=0.0):
    """One deck at f: Norton tank (rp, L, C at f) with a current of i_amp (A, peak) a side; with
    duty_in (%), the second harmonic for that duty at the single-ended peak vs in series with the
    pins (none: 0 V sources)."""
    h2 = 0.0 if duty_in is None else h2_ratio(duty_in) * vs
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
* the input's duty: a second harmonic of {h2 * 1e3:.3f} mV peak in series with each pin, + on inp,
* - on inn, in phase with cos 2wt ({'the gain decks' if duty_in is not None else '0 V: a 50 % input'})
Vh2p inp tp sin(0 {h2:.6e} {2 * f:.6e} 0 0 90)
Vh2n inn tn sin(0 {-h2:.6e} {2 * f:.6e} 0 0 90)
* ---- the output path as pll.spice has it ----
Xbuf vdd 0 ib_buf inp inn bo bob cml2cmos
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
let vin = v(inp) - v(inn)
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
    # out's high time is the input's (from a rising zero crossing to the next falling one) plus
    # the falling delay less the rising one; a sine's falls lie half a period after its rises
    duty = input_duty(r, f) + 100 * (sum(fall) / len(fall) - sum(rise) / len(rise)) / T
    delay = (sum(rise) / len(rise) + sum(fall) / len(fall)) / 2
    return duty, delay


def input_duty(r, f):
    """The input's duty in %: its mean high time, each fall's distance after the rise before it
    (the deck's j-th falling crossing may come before or after its j-th rising one), over T."""
    T = 1 / f
    high = [(r[f"xf{j}"] - r[f"xr{j}"]) % T for j in range(1, N_MEAS + 1)]
    return 100 * sum(high) / len(high) / T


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
    # the gain decks: the 2g34 figure deck's drive, with the tank's duty at 45 and 55 %
    f_g = FREQS[0][1]
    i_g = i0 * vs / first[0]["sw"]
    gain = [deck(ctx, f"gain{d:.0f}", f_g, rp, i_g, cm, 2, duty_in=d, vs=vs) for d in GAIN_DUTIES]
    res = run_many(ctx, second + gain)
    out = {}
    for (tag, f), r in zip(FREQS, res):
        duty, delay = figures(r, f)
        out[f"buf_duty_{tag}_pct"] = duty
        out[f"buf_delay_{tag}_ps"] = delay * 1e12
        out[f"buf_swing_{tag}_v"] = r["sw"]
        out[f"buf_cm_{tag}_v"] = r["cmg"]
    out["buf_dcc_cin_ff"] = res[0]["cin_ff"]
    g = duty_gain([(input_duty(r, f_g), figures(r, f_g)[0]) for r in res[len(FREQS):]])
    out.update(g)
    for k, v in out.items():
        show(k, v)
    return out


def duty_gain(pairs):
    """From (input duty, output duty) at 45 and 55 % in: the four duties and the gain."""
    (i45, o45), (i55, o55) = pairs
    if not i55 - i45 > 5:
        raise BenchError(f"buf gain decks: the input's duty is {i45:.2f} and {i55:.2f} %: "
                         "no step to divide by")
    return {"buf_duty_in45_pct": i45, "buf_duty_in55_pct": i55, "buf_duty_out45_pct": o45,
            "buf_duty_out55_pct": o55, "buf_duty_gain": (o55 - o45) / (i55 - i45)}


def measure_mm(ctx, prev):
    """The bufmm bench: one mismatch sample, the figure deck at 2.40 GHz and 50 % in, at the
    swing budget's floor on the tt tank of tests/cases/divmm_tank.txt."""
    from parts import divmm
    head, t = divmm.read_table(ctx)
    print(f"bufmm: Rp and common mode from {divmm.TABLE}: {head[1:].strip()}", flush=True)
    rp, cm, vs = t["rp_ohm"], t["cm_v"], MM_SWING
    print(f"bufmm: {MM_F / 1e9:.2f} GHz, {vs:.4f} V a side (0.67 of the 0.25 V budget), "
          f"Rp {rp:.1f} ohm, common mode {cm:.4f} V", flush=True)
    i0 = 2 * vs / rp
    (r1,) = run_many(ctx, [deck(ctx, "2g40", MM_F, rp, i0, cm, 1)])
    if not r1["sw"] > 0.2 * vs:
        raise BenchError(f"bufmm: the input swing is {r1['sw']} V for {vs} V wanted")
    (r,) = run_many(ctx, [deck(ctx, "2g40", MM_F, rp, i0 * vs / r1["sw"], cm, 2)])
    duty, delay = figures(r, MM_F)
    out = {"buf_duty_2g40_pct": duty, "buf_delay_2g40_ps": delay * 1e12,
           "buf_swing_2g40_v": r["sw"], "buf_duty_in_2g40_pct": input_duty(r, MM_F)}
    for k, v in out.items():
        show(k, v)
    return out
