# cml23: clock taken DC-coupled from the tank did not toggle at the real common mode

**What failed.** cml23's clock pairs (over 360 uA tails) were driven DC-coupled from the tank,
sized for the 1.0-1.3 V common mode first guessed in the brief. The VCO bench then measured the
tank's common mode at 0.71 V (tt), 0.76 V (ss) and 0.65 V (ff), the pair's Vgs, with 0.31, 0.22
and 0.37 V peak a side. At 0.71 V / 0.31 V peak cml23 did not toggle at all (differential output
stuck between -31 and -8 mV) and drew 0.58 mA instead of 1.44 mA.

**Run.** Scratch deck /work/dev/div/c23/c23_tt_2.69_1_0.71_0.31.sp: cml23 alone at
tt_025C_1v80, ideal differential sine at 2.69 GHz, 0.71 V common mode, 0.31 V peak, p = modin = 1.
The tank figures are those of benches/parts/vco.py in the VCO helper's runs at 21:10-21:16
(vco_cm_v, vco_amp_v).

**Cause.** With the gates at 0.71 V the clock pairs' common source sat near 0.1-0.2 V: the tail
mirror fell into its linear region and the pairs barely conducted except at the sine's peaks.

**Fix.** The clock is AC-coupled (MIM a side) onto gates biased at vb, a replica Vgs plus 0.4 V,
so the tail keeps 0.4 V at any tank common mode; the clock is a steady sine, so the coupling
adds no pattern-dependent delay. See div-cml23-small-clock.md for the sizing that followed.
