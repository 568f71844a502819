# vco: the tuning table's first segment read about 7 % shallow

**What failed.** The VCO part's band decks started at vctrl 0.4 V (150 ns) and then stepped by
0.1 V every 60 ns. The first level read the start-up's last drift (the frequency still falling
toward its settled value, 0.1-0.3 MHz high) and every later level the last step's lag (about
0.5 MHz low), so the 0.4-0.5 V segment of each band came out about 7 % shallower than the settled
curve, the others within about 2 %. kvco_min and kvco_lock_low come from that segment in several
bands (pending row kvco_lock_low: 68.0 MHz/V at ff in CI run 3, 0.4-0.5 V of bands 0-3).

**Run.** Scratch decks at tt, band 7 (0.4 / 0.5 / 0.6 V) and band 3 (0.8 / 0.9 / 1.0 V), the tank
loaded as in the loop, 250 ns first hold and 120 ns holds, the frequency read every 10 periods:
after a 0.1 V step the frequency lacks 18 % of its change, decaying with about 35 ns (the
varactor gates' 10 k); after the start-up, band 3 is 9 MHz high at 12 ns, decaying alike. The former
part's table at tt (commit 8ca643d, capacitor loads): band 7, 7.70 MHz from 0.4 to 0.5 V and
8.74 MHz from 0.5 to 0.6 V, where the settled curve has about 8.3 and 8.9.

**Cause.** The first measured level had no step behind it, the others one: their errors differ
in size and sign. A first cut of the shorter timing (22 ns holds, one 0.1 V step before the
first level) made it worse, 6 %: on a staircase the lags of earlier steps add up, so a level
lacks 11 % of a step with one step behind it and 23 % with many.

**Fix.** Every band deck starts 0.3 V below its first level and climbs to it in two 0.1 V steps,
so that three steps lie behind the first measured level (19 % against the 23 % of the rest).
At tt (commit e279808) the table reads the settled curve 2.0-2.6 MHz low at every level measured
and the first segment 3.5 % shallow, the second 2 %. kvco_lock_min_mhz_v now reads 90.6 / 81.2 /
69.6 MHz/V at tt / ss / ff (86.8 / 76.2 / 68.0 in CI run 3): the row's miss at ff is the VCO's,
not the bench's.
