# refrx: ref's delay drifted after the start

**What failed.** The pump bench at ss_125C_1v71 (signoff sim of commit 4b2c63a) measured the
offsets of its fine linearity decks far from their nominal ones: nominal -8 to 0 ps came to the
PFD's inputs as -16.7 to -1.8 ps and nominal +1 to +8 ps all as -1.6 to -0.4 ps, so the 1 ps
steps never reached the positive side (ff: the mirror image). The charges followed the measured
offsets, so the figures stood, but the zero-charge fit and the dead zone did not see the grid
they were meant to.

**Cause, measured.** A copy of the fine deck at vdd/2 with ref's and div's crossings written out
(build/scr/S1 in /work/dev/rx): div's path held 445.7-446.2 ps over all 37 cycles; ref's path
(source to the PFD's input, through the receiver) grew from 444.7 to 453.3 ps. The receiver's
input node g was biased through its 190 k line from the input inverter's own output: g settles
to that output's mean, not to the inverter's trip point, and it starts (operating point, source
at its mean) at the trip point, so it walks over some 50 mV with the line's 190 ns against 1 pF,
about 9 ps of ref's delay over the bench's 370 ns, while the offsets alternate in sign.

**Fix.** g biased through the same line from a replica of the input inverter (half its widths,
input on output), which sits at the trip point: the operating point is then the steady state.

**Run.** Pump bench (`signoff sim signoff/lavssc.toml pump`) at 4b2c63a, ss_125C_1v71 and
ff_n40C_1v89; the scratch deck at ss_125C_1v71 before and after the fix (build/scr/S1, S2).
