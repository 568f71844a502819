# CI: the landing's run did not end within CI's 120 minutes

**What failed.** The CI of the landing at 7dd367f (issues 27 and 28) was stopped at its 7,200 s
limit with `signoff run signoff/lavssc.toml` still in its spec check: 794 CPU minutes spent in 120
minutes of wall (6.6 of the 8 cores on average), the three blocks benches not ended (124 CPU
minutes between them, niced behind the rest), the loop benches 92 / 127 / 74, spur 105, dcc 86,
pump 91, hold 59. Nothing of issues 27 and 28 landed. CI run 21 (clean clone of 0672cf4) had
been stopped the same way after 103 minutes (bench run-time record, "CI run 21").

**Cause.** The machine runs each deck at about twice CI run 20's CPU time (a 2.0 GHz Xeon with
8 CPUs); the benches were sized on CI run 20's machine, where the whole run took 575 CPU minutes
and 76 minutes of wall. Here the whole run needs about 1,300 CPU minutes: the blocks bench about
82 a corner and its rerun at every corner under the fault pump_mirror_slip as much again, the
loop bench 100 to 130 a corner, the pump bench 30 a corner and its rerun under the fault
pfd_reset_no_delay as much again, spur about 8 a run over thirteen runs. On 8 cores that is over
two and a half hours, and the fault check starts only after the spec check has ended.

**Fix.** CI's configuration keeps the benches that fit its time (pump, hold, duty, divmm, bufmm,
logic, flow, and a new pfd bench), and the blocks, loop and spur benches, their project rows and
the fault that reruns the blocks bench go to long/lavssc-long.toml, which includes CI's
configuration and is the whole sign-off (`make long`, outside CI, recorded with each run). Their
locked rows stand in signoff/pending for CI with their last figures (row miss-ci-scope). The PFD
deck left the pump bench for a bench of its own (pfd: the paths deck, then the PFD deck), so
that the fault pfd_reset_no_delay reruns two short decks at each corner instead of the pump
bench's six linearity decks. The CPU that CI spends now, and the long runs, are in the bench
run-time record, "CI's scope".

**Then.** CI run 22 (clean clone of 36388bc) ended in 54 minutes but red on two time-outs: the
cml23 bench (one ngspice a corner, 32 transients on the extraction) had not finished in 30 minutes
beside the lavssc benches, and bufmm's sample 1, niced, waited 474 s for 35 s of CPU and ran into
10 minutes. Both safety nets were raised (90 and 30 minutes, 984084b); CI run 23 ended green in
55 minutes.

**Not done.** The cuts that would bring the long benches back (R-21): the loop bench measuring
only the bands it uses, a shorter bench that holds a model row for the fault pump_mirror_slip.
