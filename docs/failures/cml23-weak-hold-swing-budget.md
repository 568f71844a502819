# cml23: the latches did not hold at 0.67 of the tank's swing budget

**What failed.** Held at divide by 3 (p and modin high) on a tank at 0.1675 V a side, 0.67 of
the swing budget's 0.25 V (design review R-16), cml23's schematic lost the swallow at ss: at the
VCO's fmin, 2.248 GHz, its output periods were 2.05, 1.96 and 2.03 input periods where 3 were
due. With the drawing's wiring budget as its wire loads (15 fF on each clock net, clkp/clkn,
ckp/ckn and the clock pairs' drains s1-s4 and h1-h4; 10 fF on F) in place of the 10 fF guesses,
it lost even divide by 2 there (3 edges where 15 were due). The same loss is what the note
"cml23: divide by 3 fails at ss at the smallest tank swing, on the schematic too" saw at 0.169 V
a side and left unexplained.

**Runs.** Scratch decks in build/h of this worktree: the held run of the new cml23 bench
(benches/cml23_fmax.sp, cml23 with its cml2cmos_hi and tspc23 on the Norton tank with the output
buffer, 100 input periods) with circuits/cml23.spice of b3d5aaf, at ss_125C_1v71, fin = fmin,
swing 0.67 x 0.25 V, and the cell's inner nodes written out (probe runs pr0 and vbase).

**Cause.** The latches barely held. 0.81 of the tank's swing reached the clock gates: 0.279 V of
differential peak, against the 8 um clock pairs' Vdsat of 0.14 V at ss and 125 C (Vgs - Vth 0.12 V),
so the sample half of each clock pair kept a large share of the tail through much of the hold
phase, and the 3 um hold pairs (loop gain near 1.5 with the whole tail, 0.40 V swing) could not
hold against it: D's slave, which should sit at +/-0.4 V, peaked at +0.26 V and sagged through its
hold phase; F reached +0.20 V. The swallow needs the master of F to hold G = 0 through the edge
at which F has fallen and D has not yet risen (the G = 1 side is briefly on); it flipped instead.

**Fix.** The clock pairs in moderate inversion and the hold pairs stronger: clock pairs 20 um
(25 um in F's slave; Vgs - Vth 0.04 V, Vdsat 0.10 V at ss), their replica 3.08 um, the coupling
MIM 15 x 15 um (450 fF, so the wider gates still get 0.81 of the swing), hold pairs 6 um (8 um in
F's slave), loads 5.5 um (3.9 um in F's slave) of res_high_po_1p41 for a 0.40 V swing at tt (0.48
V at ss). Steps on the same held run at ss: wider clock pairs alone (and the larger MIM) failed
divide by 3; with the 6 um hold pairs it passed at 0.67 and 0.4 of the budget, not at 0.3; with
the larger loads too it passed at 0.3 x 0.25 V (75 mV a side) at fmin and at 0.67 up to 3.34 GHz,
and at tt and ff alike; 8 um clock pairs with the new hold pairs and loads passed at 0.4, not at
0.3. The bench's figures on the new sizes, at each corner, are in the bench run-time record,
section "cml23 schematic and bench".
