# dcc: four reference cycles of reset left the corrector unsettled at ss

**What failed.** To shorten the duty bench (issue 22, item 2), its reset before the search
(n_rst in benches/dcc.sp) was cut from 8 to 4 reference cycles, on the reading that with the
output buffer that keeps the duty (R-18) vc starts within 0.1 V of where it settles. At ss the
pre-trim window and the first decision (chop = 0, about 110 ns from the start) found vc at
0.846 V, still drifting, against 0.855 V in the final window at the same trim code (100000) and
chop = 0: duty_pretrim 50.82 % against duty_trimmed 50.46 % at 55 % in (50.62 / 50.50 % at 45 %),
where the earlier runs with 8 cycles agreed within 0.004 %. tt agreed within 0.001 %.

**Run.** `signoff sim signoff/lavssc.toml dcc --corner ss_125C_1v71 --at duty_in=45,55 --samples 0
-j 2` at commit 13056ff (vc read from the run's dcc_srch.txt).

**Cause.** The corrector's settling at ss from vc = 0.9 V is not the single 8-10 ns time constant
that the cut assumed: vc passes below its final value and comes back more slowly; 40 ns of reset
plus the first reading's 60 ns do not hold it. The first decision of the search is taken on an
unsettled vc too.

**Fix.** n_rst back to 8 (80 ns), as the runs that agreed. Not tried: a count between 4 and 8.
