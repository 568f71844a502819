# div: cml2cmos's lvt pair in triode at cml23's high level

**What failed.** The margin part (design review R-8) printed margin_c2c_in_mv -171 / -202 / -130
mV at tt / ss / ff (design runs of 62ba457) against 50: in the divider, cml2cmos's input pair
XM1/XM2 (nfet_01v8_lvt W 4) ran in triode whenever one device carried the whole 200 uA tail with
its gate at cml23's high level (1.667 V at ss, 1.797 V at tt, 1.895 V at ff: vdd - 0.04 V to
vdd); the tail was fine (360 mV at ss).

**Cause.** With the gate at about vdd the pair's source sits one lvt Vgs lower (0.59 V at ss),
and its drain one PMOS-diode Vsg under vdd (6 um at 200 uA: 1.02 V, drain 0.69 V at ss), so vds
is about 0.1 V against a vdsat near 0.23 V. The same cell is the output buffer on the tank, whose
common mode is 0.65-0.76 V: there the lvt pair is what keeps it conducting, so one cell cannot
serve both ranges by changing its pair.

**Attempt 1: regular-Vt pair in cml2cmos, same size.** Operating points of stage 1 with one gate
at vdd - 0.045 V and the other at vdd - 0.40 V (scratch decks, ss / tt / ff): -104 / -108 / -89
mV; the source drops only 50 mV. Source followers ahead of the pair, the obvious level shift,
were rejected on the same operating points: a follower's Vgs (0.6-0.8 V even in lvt) is more
than the 0.31-0.59 V of tail margin there is to give up.

**Attempt 2** (a second cell, cml2cmos_hi, with a thin-oxide pair and 24 um diodes) kept 47.1 mV
at ff and cost the divider its headroom at 1.1 x: note "div: cml2cmos_hi's first cut, thin pair
and 24 um diodes".

**Fix (attempt 3): cml2cmos_hi with a thick-oxide pair.** nfet_g5v0d10v5 W 8 / L 0.5: its Vgs at
the full tail is about 1.3 V, so its source sits about 0.3 V lower than a thin-oxide pair's, and
the PMOS diodes and copies need only 12 um; the tail runs at 240 uA (12 units) to win back the
speed. Stage 1 operating points with the gate at vdd: pair 95 / 77 / 86 mV, tail 110 / 253 /
395 mV at ss / tt / ff; F0 to c1 307 / 339 ps at ss, and the 1.1 x sweep deck at ss counts right.
(Also tried at the same points: a 6 um thick pair, c1 missed edges in the delay deck; 12 um with
12 um diodes, 57-72 mV; 8 um with 15 um diodes at 200 uA, 110-135 mV but 330 / 355 ps, and the
1.1 x deck miscounted.)
The margin part with the vco part before it (design runs of 463fa14): margin_c2c_in_mv 86.0 /
66.4 / 74.4 mV at ss / tt / ff (least device: the tail at ss, XM2 at tt and ff). The divider part
at ss after the vco part (design run of 463fa14): div_errors 0 at 2.702 GHz, the sweeps at 1.1,
1.2 and 1.3 x clean, div_fmax_ghz 3.513, div_mash_dev_ps 3.886, div_power_mw 3.859 (3.761 with
the first cut of cml2cmos_hi). Costs: 40 uA more in stage 1 and its copies, and a thick-oxide
device (and its layer) in the divider's cell.
