# dcc: the integrator's tail sat in triode under a regular 2/2 pair

**What failed.** The margin part (design review R-8) printed margin_dcc_int_mv -58 / -104 / -24 mV
at tt / ss / ff (design runs of 62ba457) against 50: the integrator's tail Xmt (W 8, L 1, 20 uA
from nb) had its node tl at 0.07-0.08 V and delivered 55-77 % of its 20 uA; the pair Xm1/Xm2 and
the mirror loads were saturated.

**Cause.** The pair's gates sit at the averaged clocks, vdd / 2 (0.85 V at ss). A regular-Vt
W 2 / L 2 pair needs about 0.78 V of Vgs at 5 uA (ss) and more at the 10 uA a side that a full
20 uA tail would give, so the tail keeps under 0.1 V against a vdsat near 0.17 V. The pair's
gm (40-70 uS, ss-ff) was set by that starved current.

**Attempt 1** (the pair in lvt, same size) left the tail at -59 mV at ss: the note "dcc: an lvt
pair alone did not lift the integrator's tail".

**Fix (attempt 2).** Halve the current density everywhere in the stack and keep gm:
- tail 10 uA (not 20) from its own reference, a PMOS copy (W 4 / L 1) of the ib diode into an
  NMOS diode Xnnt of W 16 / L 1, 0.6 uA a square: vdsat 0.1-0.15 V; Xmt is W 16 / L 1, 1:1;
- pair lvt W 3 / L 2 at 5 uA a side: Vgs near 0.6 V, gm 45 / 55 / 66 uS at ss / tt / ff, the
  same as the first cut's 40 / 54 / 71 uS at its real current (operating points of the OTA alone
  at vdd / 2), so the loop's time constant stays where it was (the trim's step in duty, trim DAC
  unchanged, should too; it was not re-measured);
- mirror loads W 10 / L 2 (were W 5): Vsg 1.11 / 1.23 / 1.30 V, da 0.57-0.60 V.
Operating points of the OTA alone at vdd / 2: tail margin 116 / 169 / 221 mV, pair 198 / 179 /
191 mV at ss / tt / ff. The margin part with the vco part
before it: margin_dcc_int_mv 99.9 / 151.5 / 185.2 mV at ss / tt / ff (design runs of 9698ca1 and again
of 463fa14, whose dcc.spice is the same). Settling decks (scratch, from vc = 0.9 V, chop 0 and chop
1, 400 ns; ss with a 55 % input, tt and ff with 45 %) follow the first cut's trajectory within a
few mV (ss: vc 0.826 / 0.838 / 0.847 / 0.842 V at 100 / 150 / 200 / 250 ns against 0.825 / 0.838
/ 0.845 / 0.842 V) and are settled by 250 ns; chop 1 settles to the same vc as chop 0 within
0.3 mV, so the loop's sign holds when the chopper swaps the halves. The start-up from the DC
operating point (vc at its upper rail) was not re-run.
