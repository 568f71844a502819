# vco: the band range leaves 2.34-2.46 GHz where the MIM's corner does not follow the process (open)

**What fails.** At the crossings where res/cap move against the transistors: ss, 125 C, 1.71 V,
res/cap low (ss_125C_1v71_rclow): the lowest frequency of any band is 2.413 GHz (band 7 at
vctrl 0.4 V; band 7 runs 2.413-2.502 GHz, band 0 2.618-2.736 GHz), so no band reaches the preset's
2.394 GHz and the vco part stops the blocks bench (vco_fmin would read about 2.41 against at most
2.34). ff, -40 C, 1.89 V, res/cap high (ff_n40C_1v89_rchigh): vco_fmax 2.396 GHz against at least
2.46 (vco_fmin 2.123), and band_drift_reach 0. ff, 125 C, 1.71 V, res/cap low (ff_125C_1v71):
kvco_lock_max 125.7 MHz/V against at most 125 (range 2.257-2.528 GHz, met).

**Run.** make crossings at commit 17501f7 (crossings/lavssc-crossings.toml, `signoff sim` of one bench at one crossing, two ngspice), blocks bench.

**Cause.** The tank's fixed capacitance is split about one to one between MIM (+12 % at cap high)
and accumulation MOS capacitors (-12 % at ss, +13 % at ff) so that the two cancel at the lock's
corners, where cap high comes with ss and cap low with ff (circuits/vco.spice, header). At the
crossings the two move the same way: about +-12 % on the whole fixed capacitance, about +-6 % on
the frequency, against a tuning range with a few per cent to spare at each end.

**Fix.** Not made: no small mend holds the range at both crossings, since the split that cancels
at the lock's corners is what adds up here. Open: a wider tuning range (more bands or a larger
bank step, with band_overlap and Kvco rows to hold), or a fixed capacitance that does not follow
the MIM corner.
