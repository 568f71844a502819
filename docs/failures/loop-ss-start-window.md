# loop: the first run's window was too short at ss

**What failed.** The loop bench at ss_125C_1v71 stopped before its settling run: "loop_pre: div
has 4 rising edges in 60 ns, too few to start from". The first run (PFD off, 60 ns) picks the
first div edge after 30 ns and wants three edges up to it, to check the divider's periods.

**Run.** CI run on a clean clone of commit 'Divider cells and MMD, behavioural twins, MASH through
d_cosim, the whole-loop bench, band drift part', loop bench at ss_125C_1v71 (its loop_pre deck).

**Cause.** At ss (125 C, 1.71 V) the tank starts more slowly from its 100 uA kick, and div's first
rising edge came at 22.4 ns, then 31.9, 42.3 and 52.3 ns: the divider counted right (10 ns
periods) but only two edges lay up to the pick at 31.9 ns. At tt and ff the tank starts earlier
and three edges fell before 30 ns.

**Fix.** The first run lasts 90 ns and picks the first div edge after 50 ns, which leaves four
edges to judge at ss. The settling run is unchanged.
