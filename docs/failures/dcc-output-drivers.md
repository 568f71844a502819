# dcc: weak output drivers and a split that bent the duty

**What failed.** (1) The first output drivers (final inverters P 8 / N 4 um into 100 fF load plus
10 fF wire) could not swing the outputs at 2.4 GHz: out ran as a triangle between 0.05 and
1.41 V, both out and outb read below 50 % at vdd / 2 (46.0 and 43.5 %) while their averages
matched, so the loop, which compares averages, left out at 46 %.
(2) The next cut split out and outb with a transmission gate against an inverter at x3: with an
ideal 50 % clock at x2 the outputs read 57.4 / 43.3 % (P:N 2:1 stages); at ss, with the gate
in the path to a final driver, out no longer reached the rails (0.88 to 1.62 V) at the edges of
the control range.

**Runs.** (1) /work/dev/dcc/run.py tt 0.45 0 700 (deck /work/dev/dcc/runs/tt_d45_c0/dcc_test.sp
of that netlist, tt_025C_1v80, 45 % input, chop 0). (2) /work/dev/dcc/proto/drv2.sp, drv3.sp
(tt_025C_1v80) and the open-loop sweep /work/dev/dcc/proto/v_F (ss_125C_1v71).

**Cause.** (1) 110 fF at 2.4 GHz needs several mA of peak drive; P 8 um gives about 1 mA.
(2) A transmission gate and an inverter have different rise and fall delays, and they differ
differently at each corner; every inverter with P:N below about 3:1 narrows its output's high
time.

**Fix.** Finals P 15 / N 5 um (about 90 ps 10-90 % at tt), a P 6 / N 2 level before them and P:N
3:1 throughout; out takes two inversions after x3 and outb three (b0, b1, final), with a weak
cross-coupled pair between a1 and b1. What remains (still open): out and outb are not exact
complements, by -2.6 % (ff) to +1.4 % (ss) of summed duty, because every inverter's rise and
fall delays differ by a corner-dependent amount and the odd path keeps one more of them. The
loop, which equalises the averages of out and outb, puts half of that on each output; the
differential duty (out above outb) stays near 50 %.

The scratch decks .include circuits/dcc.spice; the figures above came from the cut described
here, since replaced.

**Later (issue 9, item 3).** With the corrector's faster loop the error at ff put both outputs
low together (48.10 / 48.44 % at a 50 % input, scratch deck of the corrector alone, ff_n40C_1v89):
each final driver narrows its own output by the same amount, which a loop that equalises the two
averages cannot see. A cross-coupled pair as strong as level 1 (P 6 / N 2 um, was a fifth of it)
made b1 the complement of a1 (48.94 / 49.25 %), and finals of P 15.75 / N 5 um centred the
corners (P 15: 49.9 % at tt, 48.9 % at ff; P 16.5: 51.0 % and 49.8 %). In the duty bench at
ae1b68a each output lies within +0.5 to +1.0 % of 50 % at tt and ss and -0.5 to -0.6 % at ff; with
P 15.4 um (c03c607) within +0.2 to +0.4 % at tt, -0.7 to +0.6 % at ss and -0.5 to -0.8 % at ff.
The spread between the corners (about 1.5 %) is what is left of this failure; under mismatch the
trim, which reads the two averages' difference, cannot take it out.

