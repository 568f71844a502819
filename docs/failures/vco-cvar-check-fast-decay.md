# vco: the varactor-load check refused the ff mid-band deck after the tail grew

**What failed.** With the tail at 4.4 mA (failure note "vco: the tank swung 0.169 V a side at
ss"), the VCO part stopped at ff_n40C_1v89: "varactor-load deck mid: the start-up drift before the
step does not decay as one exponential (ratio 0.0313 over 50 ns)". Every band deck had run; tt and
ss passed (ratios 0.12-0.35).

**Run.** `benches/dev.sh ff build/dev/vco_ff python3 benches/bench.py part vco` at commit 8569833.
The mid deck's baseline: q1 6.54 fC over 98-148 ns, q2 0.21 fC over 148-198 ns, the step's charge
qb -41.1 fC (2055 fF). The load decks at 0.4 and 1.3 V read ratios 0.117 and 0.077. A scratch deck
(the same mid deck, its step at 500 ns, the drift's charge in 50 ns windows before it) read
6.54 / 0.21 / 1.12 / -0.23 / -0.84 / -0.48 / -0.06 / -0.32 fC from 100 to 500 ns, and the step's
raw charge 42.1 fC (2103 fF, 2.3 % above the 200 ns deck).

**Cause.** The check took any ratio below 0.05 for a drift that is not a decay, because the drift
it was written for decays with the varactor gates' 25-45 ns (ratios 0.1-0.3). With the larger
tail the start-up at ff is over sooner: by the baseline's second half the drift is under 1 % of
the step's charge, and what is left is a wander of about 1 fC a 50 ns, not one exponential. The
ratio then reads small, and the extrapolation removes almost nothing.

**Fix.** The check asks for a decay, 0 < r < 0.5 (a rise or a sign change between the halves
still stops the part); below 0.05 the extrapolation removes under 5.3 % of q2 and the figure is
nearly the raw one. Error left at ff: the 200 ns deck reads the load about 2.3 % low against the
500 ns deck (2055 against 2103 fF). Not built yet: a measure that cancels the drift exactly (the
same deck without its step, run beside it and subtracted).
