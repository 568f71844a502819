# dcc: a run of the duty bench takes about 7 minutes, not 2

**What failed.** The duty bench's aim is under 2 minutes a run (1.5 in the architecture's bench
table); its design runs took 6.4 to 7.1 minutes each, two at a time, with the search ending at its
first step (two readings). A search that ran all six steps would take about 25 minutes.

**Runs.** The design runs of commit 515121b (bench run-time record, section "Design runs of the
duty bench"); the first cut's deck (WAIT 20, 2.8 us) took 5.9 and 6.3 minutes.

**Cause.** Two counts, both the corrector's. (1) The transient costs about 2.3 minutes of one
ngspice thread a microsecond: 2.4 GHz at about 50 accepted points a period (the kit's BSIM4
devices, 125 of them in the buffer and the corrector, take three quarters of the time in their
loads; a larger step limit only added rejected points: 44,327 points for 300 ns against 39,079).
(2) The corrector's time constant where the 45 / 55 % inputs put it, at the ends of its range, is
about 150 ns at tt (vc from 1.5998 to 1.6143 to 1.6176 V at 805, 1030 and 1256 ns towards 1.6185 V
in the first cut's run, a factor of 4.5 each 225 ns), against 35 ns near mid-range. Five time
constants make a reading 750 ns (WAIT = 75 reference cycles); the start from vc = 0.9 V takes
another 1 us (n_rst = 100), and the final code settles for one more reading before the window.
A run with one step is 3.3 us of transient.

**Fix (issue 9, item 3): the time constant, made.** The corrector's loop now settles in about
40 ns at tt and 50 ns at ss (two RC sections of about 1 ns a side in place of one of 10 ns, 1.8 pF
in place of 3 pF, the mirror's gate area cut from 20 to 4 um2, four adjust stages that keep vc off
its rails): WAIT is 6 reference cycles (two of them the cmp synchroniser's), the reset 8 and the
final settling 6; the windows hold 34 periods. A run whose search ends at its first step holds
0.29 us of transient, one of four steps 0.65 us, one of six about 0.9 us. The first figures
(bench run-time record, section "Duty bench, issue 9 item 3"): 8 minutes 20 seconds of CPU for six
tt runs (two nominal, four mismatch samples; three searches of one step, three of four steps);
the ten samples at tt took 49-164 s of CPU a run (section "Duty bench, issue 9 item 3").

**Still open.** A run still takes 2.3 to 4.4 minutes of one ngspice thread a microsecond (the
buffer's and the corrector's 140 BSIM4 devices at 2.4 GHz), so a search of four steps takes
about 2 minutes and one of six 2.6-2.7, against the 1.5 minutes a run that CI's 26 duty runs
allow: the bench stays outside CI (`make dcc`), and the lead decides (miss-dcc-bench-time).

**Later (issue 22, item 2).** The bench is in signoff/lavssc.toml and CI runs it. With the output
buffer that keeps the duty (R-18) vc starts within 0.1 V of where it settles, and with the
integrator at 3.6 pF (failure note "dcc: the corrector's loop oscillates at ss near a 50 % input")
within 0.5 mV of it 40-50 ns after the start: the reset is 4 reference cycles (was 8), and a
search of one step holds 0.245 us of transient (was 0.285). The searches' steps are dcc_trim's:
two readings of WAIT = 6 reference cycles each, 0.12 us a step; a run of six steps holds 0.845 us.
What a run costs is in the bench run-time record, section "Output buffer and duty bench, issue 22
items 1 and 2", and what stays over the minute a run in signoff/pending (miss-dcc-run-cpu).
