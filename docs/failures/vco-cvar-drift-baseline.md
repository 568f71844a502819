# vco: the varactor-load decks read 22 % high when their step came 100 ns earlier

**What failed.** To shorten the VCO part (issue 7: the tank loaded by its real next stages made
every deck about twice as slow), the varactor-load decks stepped vctrl at 200 ns instead of
300 ns, with the same baseline: the charge over the 100 ns before the step, scaled to the
100 ns after it and subtracted. vco_cvar_ff came out 1768 fF at tt against 1493 fF before.

**Run.** VCO part at tt_025C_1v80, benches/dev.sh at commit dce824f (run folder build/runs/tt_1).
Then one deck of 605 ns with the step at 500 ns and i(vc) written out (scratch, band 4, vdd/2,
the real loads), its charges taken between points one ripple period wide so that the tank's
2f ripple on i(vc) cancels: the settled load is 1455 fF; the start-up drift's charge over
successive 50 ns windows falls by a ratio of 0.21-0.22 (a decay of about 32 ns, the varactor
gates' 10 k with their capacitance); the old subtraction reads 1780 fF with the step at 200 ns
and 1473 fF at 300 ns.

**Cause.** The baseline took the drift as constant over 200 ns, but it decays by about 17 times
in 100 ns: subtracting the whole pre-step charge removed far more than the drift left after the
step. At 300 ns the error had shrunk to 1.2 %, which is why the part had not shown it.

**Fix.** The baseline is split into two 50 ns halves, q1 and q2; their ratio r gives the decay,
and the drift's charge over the 100 ns after the step is q2 (r + r^2). With the step at 200 ns
this reads 1457 fF against 1455 settled (0.15 %), in a deck of 305 ns instead of 405. The deck
prints the ratio and the part fails if it is not between 0.05 and 0.5 (a drift that is not a
decay). vco_cvar_ff now reads 1452 / 1173 / 1776 fF at tt / ss / ff against 1493 / 1199 /
1769 fF in the former capacitor-loaded decks at 300 ns (loads and baseline changed together;
VCO part at commit e279808 and 8ca643d, design runs).
