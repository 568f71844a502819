# vco: a fixed MIM capacitor moved every band by 5 % at ss and ff

**What failed.** With the tank's fixed capacitance all in MIM (1.6 pF across outp-outn, about 80 %
of the tank's capacitance in the top band), the bands spanned 2.288-2.549 GHz at tt but fell to
2.361-2.427 GHz (band 0) at ss and rose to 2.409-2.497 GHz (band 7) at ff: fmax 2.427 < 2.46 at ss
and fmin 2.409 > 2.34 at ff.

**Run.** Scratch sweep /work/dev/vco/sweep.py on /work/dev/vco/vcox.spice (three varactor groups,
fixw = 21.6), bands 0 and 7, vctrl 0.4-1.3 V, at ss_125C_1v71 and ff_n40C_1v89.

**Cause.** The corner files move cap_mim_m3_1 by +12 % (ss, cap high, with a wider edge) and
-12 % (ff). The plan's "code 0 holds no MIM, so the top barely moves at ss" holds only if the
fixed part of the tank is not MIM.

**Fix.** About half of the fixed capacitance, as seen from each tank node, is accumulation MOS
capacitance (cap_var_lvt W 1 / L 0.18, gate on the tank, well at vss), which moves the other way
(-12 % at ss from the thicker oxide, +13 % at ff). With 0.8 pF of MIM across the tank and 585 MOS
units a side, benches/parts/vco.py gave 2.260-2.560 GHz at tt (/work/dev/vco/run3_tt),
2.246-2.574 GHz at ss (/work/dev/vco/run3_ss) and 2.268-2.531 GHz at ff (/work/dev/vco/run2_ff).
Caveat: the compensation relies on the corner files pairing thick gate oxide with high MIM
capacitance (ss) and thin oxide with low MIM (ff). A die with high MIM and thin oxide would shift
the bands by the sum, about 5 % (120 MHz), more than the 80-100 MHz of margin left at each end at
tt; that case is not one of the corners run here.
