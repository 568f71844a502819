"""Operating-margin part (design review R-8): the least vds - vdsat of two stages at the corner.

margin_c2c_in_mv: the divider's cml2cmos_hi input stage (input pair XM1, XM2 and tail XMT of the
    instance Xcv in circuits/mmd.spice), its input at cml23's outputs as the divider gives them:
    mmd at modulus 23 (p = 0111, so cml23 swallows a period once a cycle: its outputs carry the
    swallow pattern), clocked by an ideal differential sine at 2.4 GHz at the tank's smallest
    single-ended peak and the common mode where it was measured, from the vco part
    (vco_swing_min_v, vco_swing_cm_v: the least swing over all bands at vctrl 0.4 and 1.3 V, the
    source that the divider part drives its tank from; design review R-15: the mid-band swing,
    vco_amp_v, was 0.213 V at ss where the smallest is 0.169 V); without a vco part in the run,
    0.70 V and 0.30 V, the middle of the ranges in the cml23 header, and the part says so. 20 uA ideal sinks on
    ib_cml and ib_div, as the divider part. The figure of each device is the minimum over time of
    vds - vdsat, from 4 ns to the end of a 12 ns transient (more than four periods of cml23's
    output after the bias has settled): the worst instant of a cycle. That instant is where a pair
    device carries the whole tail current with its gate at cml23's high level (vdd): its source
    is then highest and its drain at its lowest (vdd less its PMOS diode's Vsg at the full
    current); an operating point at the input's crossing would show neither extreme. A device
    that is off has a small vdsat and a large vds, so the minimum is always taken while it conducts.
margin_dcc_int_mv: the corrector's integrator (circuits/dcc.spice: pair Xm1, Xm2, tail Xmt, mirror
    loads Xm3, Xm4; the chopper's switches are in triode by design and are not counted), dcc fed
    as in the chip: the output cml2cmos on an ideal tank sine at 2.4 GHz, at the mid-band deck's
    common mode and peak (vco_cm_v, vco_amp_v; without a vco part the same defaults) (its duty within
    about 2 % of 50 %), trim at mid-code (100000), chop = 0, vc started at 0.9 V (.ic) and the
    loop run for 250 ns (it settles within about 50 ns from there, circuits/dcc.spice header);
    the figure is the minimum of vds - vdsat over the last 20 ns. The stack's output device
    (Xm2 and Xm4 at chop = 0) has its drain on vc, so its margin depends on where vc settles:
    two more decks drive dcc's input with an ideal 45 % and 55 % pulse at 2.4 GHz (edges 30 ps),
    which settle vc toward the two ends of its working range. chop = 1 swaps the halves' roles and
    mirrors the same stack; it is not run here.
margin_dcc_vc_v, margin_dcc_vc_lo_v, margin_dcc_vc_hi_v, margin_dcc_vc_place_pct (design review
    R-18): where the corrector fed by the output cml2cmos settles in its range. The range is the
    integrator's output range at chop = 0, where both devices on vc stay saturated: from vc less
    the pair's output device's vds - vdsat (Xm2, drain db on vc through the chopper) up to vc plus
    the mirror's output device's |vds| - |vdsat| (Xm4), each the mean over the last 20 ns; the
    place is (vc - lo) / (hi - lo) in %, 50 in the middle, 25 to 75 the middle half. The same is
    printed, not judged, for the ideal 45 % and 55 % decks.
Both: vdsat and vds from the device's own BSIM4 operating point (@m.<path>.msky130_fd_pr__*[vds],
[vdsat]) saved in the transient. Sign convention: for a PMOS, vds and vdsat are both taken as
magnitudes (|vds| - |vdsat|, source above drain), so a positive figure means saturation for
either type. Each device's figure is printed beside it; the stage's figure is the least of them.
"""
from spice import BenchError, run_many, show

FIN = 2.4e9
STEPS = 60             # time steps per input cycle
CM_DEF, AMP_DEF = 0.70, 0.30

NF = "msky130_fd_pr__nfet_01v8"
NL = "msky130_fd_pr__nfet_01v8_lvt"
NG = "msky130_fd_pr__nfet_g5v0d10v5"
PF = "msky130_fd_pr__pfet_01v8"

# (label, instance path below the top, device model, pmos)
C2C = [("XM1", "xmmd.xcv.xm1", NG, False), ("XM2", "xmmd.xcv.xm2", NG, False),
       ("XMT", "xmmd.xcv.xmt", NF, False)]
DCC = [("Xm1", "xdcc.xm1", NL, False), ("Xm2", "xdcc.xm2", NL, False),
       ("Xmt", "xdcc.xmt", NF, False), ("Xm3", "xdcc.xm3", PF, True),
       ("Xm4", "xdcc.xm4", PF, True)]


SMALLEST = ("vco_swing_cm_v", "vco_swing_min_v")   # the divider part's source (div.tank_of)
MID_SWING = ("vco_cm_v", "vco_amp_v")               # the VCO part's mid-band deck


def tank_sine(prev, keys):
    """(common mode, single-ended peak, source) of the ideal tank sine, from the vco part's
    figures keys = (common mode, peak). With no vco part in the run, the defaults, said so; a vco
    part that ran without those figures, or gave values that no tank swings at, stops the part."""
    vco = prev.get("vco")
    if not vco:
        return CM_DEF, AMP_DEF, "default (no vco part in this run)"
    missing = [k for k in keys if k not in vco]
    if missing:
        raise BenchError(f"the vco part gave no {', '.join(missing)}: the margin decks' tank "
                         "sine comes from it")
    cm, amp = vco[keys[0]], vco[keys[1]]
    if not (0 < amp < cm):
        raise BenchError(f"the vco part gave {keys[0]} = {cm}, {keys[1]} = {amp}: no tank swing")
    return cm, amp, f"vco part, {keys[1]} and {keys[0]}"


def _tank(ctx, prev):
    """The divider's cml2cmos deck: the tank's smallest swing (R-15)."""
    return tank_sine(prev, SMALLEST)


def _tank_dcc(ctx, prev):
    """The corrector's decks: the mid-band swing."""
    return tank_sine(prev, MID_SWING)


def _margin_lines(devs, t0, t1):
    save, ctl = [], []
    for lab, path, model, pmos in devs:
        ref = f"@m.{path}.{model}"
        save.append(f"save {ref}[vds] {ref}[vdsat] {ref}[id]")
    for lab, path, model, pmos in devs:
        ref = f"@m.{path}.{model}"
        if pmos:
            ctl.append(f"let mg_{lab} = abs({ref}[vds]) - abs({ref}[vdsat])")
        else:
            ctl.append(f"let mg_{lab} = {ref}[vds] - {ref}[vdsat]")
        ctl.append(f"meas tran m_{lab} min mg_{lab} from={t0:.4e} to={t1:.4e}")
        ctl.append(f"meas tran id_{lab} avg {ref}[id] from={t0:.4e} to={t1:.4e}")
    return save, ctl


def _c2c_deck(ctx, cm, amp):
    t1 = 12e-9
    save, meas = _margin_lines(C2C, 4e-9, t1)
    return "\n".join([
        "Vss vss 0 0",
        "Vdd vdd 0 {vdd}",
        "* the bias block's 20 uA sinks, ideal",
        "Iib1 ib_cml vss 20u",
        "Iib2 ib_div vss 20u",
        "* the tank: an ideal differential sine at its common mode and peak",
        f"Vcp clkp vss sin({cm:.4f} {amp:.4f} {FIN:.6e} 0 0 0)",
        f"Vcn clkn vss sin({cm:.4f} {amp:.4f} {FIN:.6e} 0 0 180)",
        "* modulus 23: p = 0111",
        "Vp0 p0 vss {vdd}", "Vp1 p1 vss {vdd}", "Vp2 p2 vss {vdd}", "Vp3 p3 vss 0",
        "Xmmd vdd vss ib_cml ib_div clkp clkn p0 p1 p2 p3 div mmd",
        ".option method=trap",
        ".control",
        *save,
        "save v(xmmd.f0p) v(xmmd.f0n) v(xmmd.xcv.t) v(xmmd.xcv.da)",
        f"tran {1 / FIN / STEPS:.6e} {t1:.6e}",
        *meas,
        f"meas tran f0_hi max v(xmmd.f0p) from=4n to={t1:.4e}",
        f"meas tran f0_lo min v(xmmd.f0p) from=4n to={t1:.4e}",
        f"meas tran t_min min v(xmmd.xcv.t) from=4n to={t1:.4e}",
        ".endc"])


def _dcc_deck(ctx, cm, amp, duty):
    """duty None: the output cml2cmos on the tank feeds dcc; else an ideal pulse of that duty."""
    t1, tw = 250e-9, 20e-9
    save, meas = _margin_lines(DCC, t1 - tw, t1)
    per = 1 / FIN
    if duty is None:
        src = ["Iib1 ib_buf vss 20u",
               f"Vcp clkp vss sin({cm:.4f} {amp:.4f} {FIN:.6e} 0 0 0)",
               f"Vcn clkn vss sin({cm:.4f} {amp:.4f} {FIN:.6e} 0 0 180)",
               "* the output cml2cmos on the tank, as in the chip",
               "Xbuf vdd vss ib_buf clkp clkn in inb cml2cmos"]
    else:
        e = 30e-12
        src = [f"* ideal input of {100 * duty:.0f} % duty (at vdd / 2), 30 ps edges",
               f"Vin in vss PULSE(0 {{vdd}} 0 {e:.3e} {e:.3e} {duty * per - e:.4e} {per:.6e})"]
    return "\n".join([
        "Vss vss 0 0",
        "Vdd vdd 0 {vdd}",
        "* the bias block's 20 uA sink, ideal",
        "Iib2 ib_dcc vss 20u",
        *src,
        "* trim at mid-code 100000, chop = 0",
        "Xdcc vdd vss ib_dcc in vss vss vss vss vss vdd vss out outb cmp dcc",
        "* the pad drivers' input and wire",
        "Cl1 out vss 20f", "Cl2 outb vss 20f",
        ".ic v(xdcc.vc)=0.9",
        ".option method=trap",
        ".control",
        *save,
        "save v(xdcc.vc) v(xdcc.tl) v(xdcc.oa) v(xdcc.ob)",
        f"tran {per / STEPS:.6e} {t1:.6e}",
        *meas,
        f"meas tran vc_end avg v(xdcc.vc) from={t1 - tw:.4e} to={t1:.4e}",
        f"meas tran vc_prev avg v(xdcc.vc) from={t1 - 2 * tw:.4e} to={t1 - tw:.4e}",
        f"meas tran tl_min min v(xdcc.tl) from={t1 - tw:.4e} to={t1:.4e}",
        f"meas tran oa_avg avg v(xdcc.oa) from={t1 - tw:.4e} to={t1:.4e}",
        f"meas tran a_xm2 avg mg_Xm2 from={t1 - tw:.4e} to={t1:.4e}",
        f"meas tran a_xm4 avg mg_Xm4 from={t1 - tw:.4e} to={t1:.4e}",
        ".endc"])


def _expect(devs, extra):
    return [f"m_{d[0]}" for d in devs] + [f"id_{d[0]}" for d in devs] + extra


def jobs(ctx, prev):
    cm, amp, _ = _tank(ctx, prev)
    dcm, damp, _ = _tank_dcc(ctx, prev)
    dx = ["vc_end", "vc_prev", "tl_min", "oa_avg", "a_xm2", "a_xm4"]
    return [("margin_c2c", _c2c_deck(ctx, cm, amp),
             _expect(C2C, ["f0_hi", "f0_lo", "t_min"]), ("circuits/mmd.spice",)),
            ("margin_dcc_50", _dcc_deck(ctx, dcm, damp, None), _expect(DCC, dx), ()),
            ("margin_dcc_45", _dcc_deck(ctx, dcm, damp, 0.45), _expect(DCC, dx), ()),
            ("margin_dcc_55", _dcc_deck(ctx, dcm, damp, 0.55), _expect(DCC, dx), ())]


def _devices(tag, devs, r):
    least = None
    for lab, path, model, pmos in devs:
        m = r[f"m_{lab.lower()}"] * 1e3
        print(f"margin: {tag} {lab:4s} vds-vdsat min {m:8.1f} mV  id {abs(r[f'id_{lab.lower()}']) * 1e6:7.2f} uA",
              flush=True)
        if m != m:
            # min() keeps a NaN only when it comes first: any device's NaN stops the part here
            raise BenchError(f"margin: {tag} {lab}: vds - vdsat came out as NaN")
        least = m if least is None else min(least, m)
    return least


def vc_range(r):
    """(vc, lo, hi, place in %) of a dcc deck's figures: the integrator's saturated output range
    about its settled vc, from the mean margins of its two output devices (Xm2 below, Xm4 above)."""
    vc, below, above = r["vc_end"], r["a_xm2"], r["a_xm4"]
    if not (below == below and above == above) or below + above <= 0:
        raise BenchError(f"margin: the integrator's output range is empty (Xm2 {below * 1e3:.1f} mV "
                         f"below vc, Xm4 {above * 1e3:.1f} mV above)")
    return vc, vc - below, vc + above, 100 * below / (below + above)


def measure(ctx, prev):
    cm, amp, src = _tank(ctx, prev)
    print(f"margin: divider's tank sine {FIN / 1e9:.2f} GHz, cm {cm:.3f} V, peak {amp:.3f} V a "
          f"side ({src})", flush=True)
    dcm, damp, dsrc = _tank_dcc(ctx, prev)
    print(f"margin: corrector's tank sine {FIN / 1e9:.2f} GHz, cm {dcm:.3f} V, peak {damp:.3f} V "
          f"a side ({dsrc})", flush=True)
    res = run_many(ctx, jobs(ctx, prev))
    out = {}
    r = res[0]
    print(f"margin: cml23 F0 {r['f0_lo']:.3f}-{r['f0_hi']:.3f} V, cml2cmos_hi tail node min "
          f"{r['t_min']:.3f} V", flush=True)
    c2c = _devices("cml2cmos_hi(div)", C2C, r)
    show("margin_c2c_in_mv", c2c, "{:.1f}")
    out["margin_c2c_in_mv"] = c2c
    least = None
    for (name, tag), r in zip([("margin_dcc_50", "cml2cmos 50 %"), ("margin_dcc_45", "ideal 45 %"),
                               ("margin_dcc_55", "ideal 55 %")], res[1:]):
        drift = (r["vc_end"] - r["vc_prev"]) * 1e3
        print(f"margin: dcc input {tag}: vc {r['vc_end']:.3f} V (moved {drift:+.1f} mV over the "
              f"last 20 ns), tail node min {r['tl_min']:.3f} V, oa {r['oa_avg']:.3f} V", flush=True)
        m = _devices(f"dcc({tag})", DCC, r)
        least = m if least is None else min(least, m)
        vc, lo, hi, place = vc_range(r)
        print(f"margin: dcc input {tag}: vc {vc:.3f} V in the integrator's output range "
              f"{lo:.3f}-{hi:.3f} V, at {place:.1f} % of it", flush=True)
        if name == "margin_dcc_50":
            rng = {"margin_dcc_vc_v": vc, "margin_dcc_vc_lo_v": lo, "margin_dcc_vc_hi_v": hi,
                   "margin_dcc_vc_place_pct": place}
    show("margin_dcc_int_mv", least, "{:.1f}")
    out["margin_dcc_int_mv"] = least
    for k, v in rng.items():
        show(k, v, "{:.4f}" if k.endswith("_v") else "{:.1f}")
        out[k] = v
    if c2c != c2c or least != least:
        raise BenchError("a margin came out as NaN")
    return out
