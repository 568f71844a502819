# div: the faster cml2cmos_hi's operating point at ff

**What failed.** The cml23 bench on the drawn cml23's extraction at ff_n40C_1v89 (`signoff sim
signoff/cml23.toml cml23 --corner ff_n40C_1v89`, commit 8527db7: cml2cmos_hi with one driver a
side and its 20 k from each driver's output back to its input, tspc23's M flip-flop widened)
found no operating point for its first run: dynamic and true gmin stepping and source stepping
failed, and the transient operating point was still running after 20 CPU minutes, when the run
was stopped. On f5d265f's cells CI run 19 reached it by source stepping. ss and tt ran through.

**Cause.** Not found yet. Suspect first: the new loop of each side's driver and its 20 k (ob to
out and back), which source stepping must carry from 0 V, and the ff devices at -40 C.

**Fix.** The deck's `.control` sets `optran 1 1 1 10p 10n 0`, so that where the DC methods fail
ngspice's fallback transient operating point is 10 ns at 10 ps steps, not its default 10 us at
100 ns (the same cause and fix as the failure note "loop: the ff operating point fell back to a
10 us transient"). With it the bench ran whole at ff in CI run 20 (clean clone of 8d3c6e7):
fmax_held_ghz 3.058, fmax_chain_ghz 2.758, fmin_swing_v 0.147. The DC methods still fail there
(each of the 32 runs falls back); which node stalls them is not found.
