# dcc: the corrector's loop oscillates at ss near a 50 % input

**What failed.** With the output buffer that keeps the duty (R-18) the corrector is fed 49.6-51.8 %
instead of 27-72 %, and at ss its loop no longer settles: vc runs a limit cycle of 17.8 mV peak to
peak with a period of 12.8 ns (scratch deck: the buffer on the tank at 0.1689 V a side and the
corrector, trim 100000, chop 0, 55 % and 50 % in, 250 ns; the same 17.8 mV over 100-160, 150-210
and 190-250 ns). tt (0.4 mV, the ripple) and ff settle. In the duty bench it showed first as an
unsettled pre-trim window: with the reset cut from 8 to 4 reference cycles, duty_pretrim at ss read
50.82 % against duty_trimmed 50.46 % at the same code (55 % in); with 8 the searches ran five
steps to code 34 with each output's duty moved by 1.3-1.8 % between the windows and the
integrator's tail margin down to 38.4 mV, vc swinging 0.847-0.863 V through the whole search.

**Runs.** `signoff sim signoff/lavssc.toml dcc --corner ss_125C_1v71 --at duty_in=45,55 --samples 0
-j 2` at commits 13056ff (reset 4) and b60e095 (reset 8); the scratch decks at b60e095's cells.

**Cause.** The four adjust stages (widened for the first buffer's 27 / 72 %, failure note "dcc: the
corrector's integrator at its range's ends at ss") doubled the loop's gain, and a 50 % input is
where the stages' gain is highest, at ss most of all: the loop's crossover reached the averaging
filters' and the mirror's poles. The note "dcc: the first faster duty loop rang at ss" had left the
ss 50 % case unrun on the final cut, since the duty bench then sat at 27 / 72 %.

**Attempts** (scratch decks, ss, 55 % in unless named):
1. A resistor in series with the 1.8 pF (1.8 and 3.5 um of high-po, about 2.8 and 4.5 k, with
   100 fF on vc): 67.6 and 96.0 mV peak to peak, worse.
2. 2.7 pF: 0.6 mV (the ripple) at 50 % and 45 % in after a ringing of about 80 ns.
3. 3.6 pF: 0.4 mV at ss 50 and 55 % in, tt 0.2 mV, ff 0.4 mV; within 0.5 mV of the final vc 40 ns
   (tt) and 50 ns (ss, ff) after the start from 0.9 V. Kept.

**Fix.** Xci 3.6 pF (42.4 x 42.4 um), and the duty bench's reset back to 4 reference cycles.
