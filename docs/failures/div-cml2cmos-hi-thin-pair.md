# div: cml2cmos_hi's first cut, thin pair and 24 um diodes

The second attempt at the row margin_c2c_in (the note "div: cml2cmos's lvt pair in triode at
cml23's high level" has the cause).

**What was tried.** A second cell, cml2cmos_hi, for the divider after cml23: a regular-Vt 2 um
pair, PMOS diodes and copies of 24 um, 200 uA (commit 9698ca1). It was chosen from a grid of
PMOS 12-30 um and 2-3 um pairs at stage-1 operating points with the gate at vdd - 0.045 V: 173 /
115 / 100 mV at ss / tt / ff.

**What failed.** The margin part with the vco part before it (design runs of 9698ca1): 141.5 /
66.4 / 47.1 mV at ss / tt / ff, under 50 at ff: cml23's high level there is 1.895 V, at vdd, not
the vdd - 0.045 V that the grid assumed. And the 24 um diodes put about 100 fF on da and db:
F0 to c1 took 338 / 371 ps (rise / fall) at ss against cml2cmos's 281 / 302 ps (mmd at modulus
23, 2.703 GHz, scratch deck), and the divider part at ss (design run of 9698ca1) stayed clean at
1.05 x the VCO's top (div_errors 0, div_fmax_ghz 2.702) but its sweep at 1.1 x counted 17 as 18
and 31 as 32 (a second swallow: the modin loop through c1 came late), where the same deck with
cml2cmos counted right.

**Fix.** The third cut (thick-oxide 8 um pair, 12 um diodes, 240 uA), in the first note.
