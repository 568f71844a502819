# blocks: the parts side by side queued a 100 s deck last at ff

**What failed.** With the blocks bench's parts running side by side (commit 070f186: a part
starts when the parts it reads have ended, and the queue takes the VCO's decks first, then the
cal part's and the model's, then the rest longest first by deck_cost), the ff design run took
17.6 minutes against 14.7 at tt and 14.3 at ss: its last 100 s ran one ngspice, the margin part's
margin_c2c, beside an idle run.

**Run.** `LAVSSC_JOBS=2 signoff sim signoff/lavssc.toml blocks --corner ff_n40C_1v89` at 070f186
(the shorter blocks bench's design runs in the bench run-time record). margin_c2c, a 12 ns
transient, took 103 s at ff (3.4 s at tt, 3.7 s at ss); its log reads "Starting dynamic gmin
stepping", "true gmin stepping", "source stepping", then "Transient op started ... finished
successfully".

**Cause.** deck_cost judges a deck by its transient's time points, and this deck's time is its
operating point at ff, which deck_cost cannot see: the shortest deck by its estimate, it was
queued behind every other and started at 949 s of a 1,053 s run. In the former order (parts one
after the other) the margin part's decks ran in the middle of the bench, beside the drift's.

**Fix.** benches/bench.py, RANK: the margin part's decks start with the model's, right after the
VCO part, where a long operating point overlaps other decks. The deck itself (its operating point
at ff, as the divider's static deck's was: failure note "div: the ff static deck ... spent 90 %
of its time on the operating point") belongs to benches/parts/margin.py and was left to its
helper.
