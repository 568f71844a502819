# vco: five varactor groups, first try

**What was tried.** Against kvco_lock_low at ff (failure note "vco: Kvco fell at the ends of vctrl
at ff and ss"): five AC-coupled groups biased at 0.19 / 0.39 / 0.612 / 0.822 / 0.947 of vdd, 35 /
59 / 58 / 34 / 61 units a side (W 2 / L 0.25), fixed MOS capacitors 569 units a side and the fixed
MIM 2 x 10.5 x 18.27 um, sizes from a search on a model of the kit's C-V fitted to the four-group
runs alone.

**Figures** (Kvco of the ten-level band decks, MHz/V, 0.4-0.5 V first):
ff band 0 89.2 ... 110.8 and band 3 81.3 ... 99.3 (band 3 wholly inside 2.34-2.46 GHz);
ss band 4 75.7 / 82.0 / 92.8 / 92.8 / 86.4 / 88.4 / 101.0 / 115.1 / 109.0 (2.338-2.423 GHz: the first
segment starts just below 2.34 GHz); tt band 3 84.5 ... 111.4. Least inside the window in these
decks: ff 81.3, ss 82.0, tt 84.5; band 3 at ss, 30 MHz higher, would read about 78 at 0.4-0.5 V.

**Cause.** At ss the tank's swing is smallest, so each group's step is sharp: the bottom of the
range and the gap between steps (0.8-0.9 V) dip. The model had put ss's least at 87: fitted to the
four-group runs only, it read the swing at ss too large.

**Fix.** Refit the model with these decks (the swing at ss fitted as about half of tt's), search
again: second try (failure note "vco: five varactor groups, second try").

**Run.** Band decks of the VCO part (vco.band_deck) on the candidate netlist, benches of commit
8ca643d, at ff_n40C_1v89 (bands 0, 3), ss_125C_1v71 (4, 7) and tt_025C_1v80 (3), one at a time
(/work/dev/kvco/build/scratch/run_c5a_*).
