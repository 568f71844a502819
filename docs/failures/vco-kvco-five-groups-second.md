# vco: five varactor groups, second try

**What was tried.** Five groups biased at 0.196 / 0.40 / 0.619 / 0.794 / 0.964 of vdd, 72 / 58 /
60 / 33 / 58 units a side, fixed MOS 560 units a side, fixed MIM 2 x 10.5 x 18.03 um; sizes from
the model refitted with the first try's decks.

**Figures** (MHz/V, 0.4-0.5 V first): ss band 4 78.7 / 84.9 / 97.9 / 102.4 / 97.2 / 90.6 / 89.7 /
96.8 / 97.2 (2.337-2.421 GHz); ff band 0 104.3 ... 116.6, band 3 94.6 ... 106.0 (least 91.3);
tt band 3 88.6 ... 106.9. ff and tt kept wide margins; ss's bottom segment stayed near 79-81
(band 4 just outside the window, band 3 inside it about 2 % higher).

**Cause.** The model reads the first segment 6-8 MHz/V higher than the decks at tt and ss (the
decks' first hold follows start-up; the model has no start-up), so its optimum left ss's bottom
thin; five steps about 0.35 V apart still ripple at ss (90 at 0.9-1.0 V between 102 and 97).

**Fix.** A fixed correction for the first two segments in the model, and six groups with the top
one on vdd: the design now in the VCO (failure note "vco: Kvco fell at the ends of vctrl at ff and
ss").

**Run.** Band decks (vco.band_deck) on the candidate netlist, benches of commit 8ca643d, at
ss_125C_1v71 (bands 4, 7), ff_n40C_1v89 (0, 3), tt_025C_1v80 (3)
(/work/dev/kvco/build/scratch/run_c5b_*).
