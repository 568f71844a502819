# div: the faster cml2cmos_hi's operating point at ff

**What failed.** The cml23 bench on the drawn cml23's extraction at ff_n40C_1v89 (`signoff sim
signoff/cml23.toml cml23 --corner ff_n40C_1v89`, commit 8527db7: cml2cmos_hi with one driver a
side and its 20 k from each driver's output back to its input, tspc23's M flip-flop widened)
found no operating point for its first run: dynamic and true gmin stepping and source stepping
failed, and the transient operating point was still running after 20 CPU minutes, when the run
was stopped. On f5d265f's cells CI run 19 reached it by source stepping. ss and tt ran through.

**Cause.** Not found yet. Suspect first: the new loop of each side's driver and its 20 k (ob to
out and back), which source stepping must carry from 0 V, and the ff devices at -40 C.

**Fix.** Open. Next step: an operating point of cml2cmos_hi alone at ff, then inside the chain
deck, to find the node that stalls; then the cell's fix (the bench's deck stays as it is).
