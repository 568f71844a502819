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
