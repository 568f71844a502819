# vco: Kvco fell at the ends of vctrl at ff and ss

**What failed.** kvco_lock_low (Kvco of every 0.1 V segment inside 2.34-2.46 GHz, 75 MHz/V or
more) read 68.0 MHz/V at ff_n40C_1v89: the 0.4-0.5 V segment of bands 0-3 (73.0, 71.2, ..., 68.0
from band 0 to band 3), rising to 105-119 MHz/V above 0.7 V. At ss_125C_1v71 the 1.2-1.3 V segment
was the weak one (81.3 in band 4); tt read 86.8 at its bottom segment.

**Runs.** VCO part at commit 8ca643d, ff (/work/dev/kvco/build/k0_ff): kvco_lock 68.0-111.5 MHz/V.
Band decks of the same part (vco.band_deck) at 8ca643d: band 3 at ff with the die at 25 C instead of
-40 C, 69.0 MHz/V at 0.4-0.5 V; band 4 at ss, 81.3 at 1.2-1.3 V; band 3 at tt, 86.8 at 0.4-0.5 V.

**Cause.** Not the temperature: the kit's accumulation varactor (cap_var_lvt) has no temperature
term in its C-V (only its series resistance has one), and band 3 read the same at 25 C. The ff
corner moves the model's vt1 and vt2 by -0.112 V (ss by +0.112 V), so each group's C-V step sits
0.11 V higher in vctrl at ff; the gate biases are a ratio of vdd, which is 5 % higher at ff and moves
the steps by another 0.03-0.08 V the same way. The four steps, at about 0.35 / 0.68 / 1.01 / 1.34 V
of vctrl at tt, sat at about 0.49-1.53 V at ff, leaving 0.4-0.5 V on the lower half of the bottom
step alone, where the group is near accumulation and its series coupling capacitor compresses its
share most; at ss they sat at about 0.21-1.15 V, leaving 1.2-1.3 V on the upper half of the top one.

**Fix.** Six groups biased at 0.152 / 0.363 / 0.518 / 0.698 / 0.884 / 1.0 of vdd, 62 / 44 / 37 /
57 / 27 / 50 units a side, whose steps span about 0.0-1.53 V of vctrl at tt, -0.12-1.33 V at ss and
0.13-1.73 V at ff: two or three steps overlap at every vctrl of 0.4-1.3 V at every corner. The
groups add about 0.13 pF a side at tt, taken half from the tank's fixed MIM and half from its MOS
capacitors. The sizes came from a search on a model of the kit's C-V (steps widened by the gate
swing, fitted to the band decks above at each corner), after two five-group tries (failure notes
"vco: five varactor groups, first try" and "vco: five varactor groups, second try").

**Result.** VCO part at commit b93f6a7 (design runs /work/dev/kvco/build/k1_ff, k1_tt, k1_ss, today's
capacitor loads): kvco_lock 83.7-109.8 MHz/V at ff (least: band 3 at 0.4-0.5 V), 85.5-111.4 at tt
(band 3 at 0.4-0.5 V), 85.2-109.2 at ss (band 4 at 0.5-0.6 V). The cost is on vctrl: the varactors'
load there grew with the units (220 to 277 a side), to 2.73 pF at 0.4 V at ff (2.36 pF before),
above the 2.4 pF MIM C3 that was sized as the largest load.
Load on vctrl at 0.4 V / vdd/2 / 1.3 V (vco_cvar_*, pF): tt 2.28 / 1.74 / 1.37, ss 1.89 / 1.46 /
1.06, ff 2.73 / 2.12 / 1.72, against 2.04 / 1.49 / 1.04, 1.63 / 1.20 / 0.77 and 2.36 / 1.77 / 1.36
before (the same decks on the four-group netlist). The tank's single-ended swing fell by about 3 %
(tt 0.305 to 0.296 V, ss 0.222 to 0.215, ff 0.375 to 0.362: two more 10 k gate-resistor pairs and
more varactor units on the tank); supply power unchanged (5.59 / 5.26 / 5.97 mW). The drift part
at ff (same commit, /work/dev/kvco/build/k1_ff_drift) needs vctrl 0.804-0.982 V, reach ok; run
alone at tt and ss (k1_tt_drift, k1_ss_drift), 0.652-1.116 V and 0.912-1.099 V, reach ok.
