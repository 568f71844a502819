# div: the ff static deck of moduli 19, 28, 23, 24 spent 90 % of its time on the operating point

**What failed.** In CI runs 1 and 2 the divider deck div_static_19_28_23_24 ran about 30 minutes
alone at ff_n40C_1v89 (the blocks bench 58 min at ff against 24 at tt and ss); the other three
static decks of the same length took a few minutes.

**Run.** /work/dev/diag/ff (design run of that deck alone at ff_n40C_1v89, fin = 1.05 x 2.531 GHz,
the tank's 0.652 V common mode and 0.375 V peak; commit 968b450 plus the deck's `rusage all`):
309 s wall, of which the transient itself took 33 s (23,074 time points, all at the 7.5 ps
maximum step: no time-step collapse). The log reads "Starting dynamic gmin stepping", "true gmin
stepping", "source stepping", then "Transient op started ... finished successfully": 810,000 of
the deck's 894,000 iterations and all 51,270 rejected time points belong to that fallback.
div_static_16_31_20_27, same length, same corner: 34 s, 3,300 iterations for its operating point.

**Cause.** The deck's p sources start at the first modulus's bits, so the operating point is
solved with p = 0011 (modulus 19). With p0 = p1 = 1 the TSPC cells' dynamic nodes and the
cml23's latch leave Newton no clear state at -40 C and 1.89 V; plain Newton and both stepping
methods fail, and ngspice's transient operating point finds one only after minutes. The
transient that follows is ordinary.

**Fix.** benches/parts/div.py: every p bit is 0 at time 0 in every divider deck (the operating
point is always modulus 16's, which converges at once) and takes the deck's first value at
100 ps, long before div's first edge, which is never counted. The same deck then ran in 31.5 s
(/work/dev/diag/ff2), 0 wrong periods of 14. The checks are unchanged (TOL, moduli 16..31,
1.05 x fmax, the periods after start-up and after each change of p).
