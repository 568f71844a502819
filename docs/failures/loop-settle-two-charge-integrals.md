# loop: the settling deck stopped on its own charge sum, which the bench's read 0.045 fC higher

**Run.** `signoff sim signoff/lavssc.toml loop --corner tt_025C_1v80` on a clean copy of commit
d89745b (the receiver of commit 1c711d0 in), 14:27 to 15:22 on 23 December.

**What failed.** The settling run (twins) stopped after 537 reference cycles, where its .control
loop had seen 20 consecutive cycles within 0.2 fC; the bench, recomputing every cycle's charge from
the written waveform, found the charge within 0.2 fC only from about cycle 525 (0.161 fC at cycle
536), so settle_settled = 0 and locked = 0, though phase_err_ps read 7.21 ps over the last 20
cycles and the ten cycles held, counted and judged every sign right.

**Cause.** Two integrals of the same samples differ. ngspice's `meas tran ... integ` over each
window gave 0.1155 fC at cycle 536 where the trapezoidal sum of the written points (every point of
the window, or interpolated at its ends: the two agree) gave 0.1607 fC; the gap is 0.014 fC at
cycle 100 and 0.042 to 0.046 fC from cycle 300 on. The net charge is the small difference of the
up and dn pulses' charges (about 47 fC each in the reset overlap), so a 0.1 % difference in how
the two rules treat the pulses' edges is a quarter of the 0.2 fC bound. Which of the two is nearer
the simulator's own charge was not found.

**Fix.** One integral for both: the deck echoes each cycle's charge as its .control loop measured
it (`settle_cycle_q K Q`), and the bench judges on those lines (deck_charges: every cycle from 1 to
the deck's stop count, in order, or the bench stops), so the deck's stop and the bench's judgement
read the same numbers; the waveform's trapezoidal sums are printed beside them for the last 40
cycles. Checked on a small deck of the same .control loop (a decaying current through a probe:
eight cycles echoed and parsed); the settling run itself has not yet been rerun on it. Which of
the two integrals is nearer the circuit's own charge is still open.
