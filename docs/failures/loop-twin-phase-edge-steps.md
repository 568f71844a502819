# loop: the phase-domain MMD twin's div edge moved with the time step

**Run.** A standalone scratch deck at tt (build/scratch/tw.sp, not committed: the phase-domain VCO
twin at band 0, vctrl 0.85 V, 2.495 GHz, and the MMD twin with p stepped 8, 5, 15, 0 over 350 ns;
gear, largest step 200 ps), ngspice 45, on branch wip-loop after commit 9c090a1; and the settling
run's first run at tt in the loop bench's scratch driver.

**What failed.** div's periods, in VCO periods, lay up to 0.0021 periods (0.85 ps) off their
counts, 0.28 ps rms; the waveform twins of b3d5aaf in the same deck at 10 steps a VCO period gave
0.059 ps rms, 0.20 ps at most. In the loop, 1 ps of edge is 0.19 fC of pump charge, about the 0.2
fC that settling is judged against (R-11).

**Cause.** f3's edge is a function of the twin's phase and is exact at every time point, but the
step before it may be up to the largest step (200 ps) long: the step control sees the edge only in
the output stage's devices once a step has crossed it, and rejects and shortens that step; the
edge's timing then rests on how the rejected step fell. A wider edge (0.05, 0.1, 0.2 cycle) or a
largest step of 100 or 50 ps left 0.22-0.62 ps rms; 20 ps gave 0.086 ps at 3.5 times the points.

**Fix.** A pilot node in the MMD twin (behav/mmd.spice): a tanh of the phase 0.2 cycle wide,
centred 0.2 cycle ahead of f3's rising edge, into 100 ohm and 1 pF, loading nothing; its charge's
curvature makes the step control shorten the step before the edge. 0.064 ps rms, 0.17 ps at most,
with 9 % more time points than without (6,232 against 5,737 in 350 ns). Widths 0.1-0.3 cycle gave
0.064-0.092 ps rms at 1 pF; 10 pF (a 1 ns time constant) smoothed the pilot too much (0.26-0.33).
