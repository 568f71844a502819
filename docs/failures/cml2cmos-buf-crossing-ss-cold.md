# cml2cmos: the output buffer on the tank gives no output edge at 2.46 GHz, ss and -40 C (open)

**What fails.** ss, -40 C, 1.71 V, res/cap high (ss_n40C_1v71): in the buf part's first deck at
2.46 GHz (buf_2g46_1: the output cml2cmos driven through the tank's Rp 244.2 ohm at the VCO's
smallest swing there, 0.2906 V a side at a common mode of 0.764 V, into the corrector), bo never
crosses vdd/2 in the measured window (from 13.2 ns of 22 ns): every edge measure failed, and the
part stopped the blocks bench; buf_duty_2g34 and buf_duty_2g46 have no figure there. At the other
three crossings the rows hold (ff_125C_1v71: 48.29 / 47.93 %; ff_n40C_1v89_rchigh: 51.39 /
51.41 %).

**Run.** make crossings at commit 17501f7 (crossings/lavssc-crossings.toml, `signoff sim` of one bench at one crossing, two ngspice), blocks bench; again in blocks_each at commit e446c53 (the same failure).

**Cause.** Not found yet: no waveform of the deck was looked at in this session. Candidates from
the cell's header: its input pair is lvt with a tail in its linear region at the tank's 0.65-0.76
V common mode; at ss and -40 C the thresholds are highest, so the tail node and the pair's
current fall, and the stage may no longer switch at 2.46 GHz. The first deck at 2.34 GHz was
still running when the bench stopped.

**Fix.** None yet.

**The corrector behind it.** In the same crossing's margin part (blocks_each at commit e446c53),
the corrector fed by this buffer on an ideal 2.4 GHz tank sine (0.332 V a side at 0.739 V) ran
its integrator's vc to 0.282 V, still falling 56 mV in the last 20 ns: margin_dcc_int -101.9 mV
(Xm2) against at least 50, while the ideal 45 % and 55 % inputs gave 83.1 and 81.1 mV. That
points at the buffer's output (a duty far from 50 %, or none), not at the integrator.

**Later (issue 22, R-18).** The cell is now the AC-coupled buffer of R-18 (commit 01c5cd2). A
scratch deck of it alone (35 fF on out; build/dev/buf/run.py with the ss header at -40 C and
coil_q 12, res and cap high) on the same tank, 2.46 GHz, 0.2906 V a side at 0.764 V, Rp 244.2 ohm,
gives full edges: out's duty 49.22 % at a 50 % tank, 52.29 / 45.85 % at 45 / 55 % (a duty error
gain of -0.64). `make crossings` was not run on it: the crossing row stays until it is.
