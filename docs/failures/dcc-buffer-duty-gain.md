# dcc: the output buffer multiplies the input's duty error and leaves the corrector out of range

**What failed.** The duty bench (the output cml2cmos on the tank at the VCO part's smallest swing,
the corrector behind it as pll.spice loads them, rtl/dcc_trim.sv through d_cosim) with a 45 % and
a 55 % input at the tank's pins:
- tt_025C_1v80: the buffer's output bo has 39.65 % and 64.62 % duty. With 45 % in the corrector
  settles at vc = 1.618 V with its mirror loads in triode (least vds - vdsat -60.6 mV, Xm4) and
  leaves clk_out 49.32 %, clk_outb 50.76 % (duty_trimmed 50.76 %, met); with 55 % in it settles at
  vc = 0.306 V with its input pair in triode (-107.7 mV, Xm1) and leaves clk_out 51.11 %,
  clk_outb 48.97 % (duty_trimmed 51.11 %, missed against 49-51).
- ss_125C_1v71: bo swings only from 0 to 0.79 V (1.71 V supply) with either input, the corrector's
  outputs do not toggle (clk_out at 0, clk_outb at vdd), vc rails (1.666 V, 0.024 V): no duty.
- ff_n40C_1v89: bo has 43.53 % and 59.24 %, the corrector stays in range (vc 1.172 V and 0.536 V,
  integrator margin 127 mV or more) and the differential duty is 49.62 % and 49.84 %, but each
  output reads 48.46-48.85 %: the output drivers' complementarity error, which the loop splits
  between the two outputs (failure note "dcc: weak output drivers and a split that bent the
  duty", still open there); duty_trimmed 48.46 % and 48.60 %, missed.
- tt_025C_1v80 under mismatch, sample 1 (seed 1): the sample's buffer moves bo by about -6.5 %
  (32.57 % and 58.41 %); with 45 % in the corrector rails (vc 1.76 V) and clk_out reads 38.19 %;
  with 55 % in it is in range and reads 50.10 % / 50.26 % (met).
In every run the trim search ended at its first step on a disagreement, at mid-code.

**Runs.** `signoff sim signoff/lavssc.toml dcc --corner CORNER --at duty_in=45` (and 55)
`--samples 0` at commit 515121b, one folder each under /tmp/dcc (tt45, tt55, ss45, ss55, ff45, ff55).

**Cause.** Measured: against the buffer's own 52.25 % at a 50 % input (buf_duty_2g34
at tt, CI run 13) a 5 % step at the input becomes 12.4-12.6 % at bo, about 2.5 times. Suspected, by reading the cell and not yet
isolated by a run: its third stage holds oa and ob at its inverters' trip points through 20 k
from their outputs, a feedback that follows the output's average and so moves the trip point
with the duty. The
corrector's range (about -12 to +13 % at tt, -10 to +7 % at ff, from its header) then ends before
bo is brought to 50 %: its integrator reaches a rail, the stage at the rail goes into triode, and
the duty error left there is the loop's own, not an offset. It does not flip with chop, so the two
readings disagree and DR-8's logic takes it for the comparator's offset: the search stops, as
designed, and no code can help. At ss the small swing (0.169 V) less the input's offset
(0.053 V) leaves the buffer's stage 3 with runt pulses that never reach vdd / 2.

**Check.** With the tank's duty at 47.14 % and 51.15 %, which puts bo at 45.29 % and 54.87 %, the
same bench at tt settles in range (vc 1.035 V and 0.826 V, margin 134 mV or more) and reads
50.25 % and 50.16 % (met): the corrector holds its own 45 / 55 %; the buffer's gain takes it out.

**Fix (issue 9, item 3): partly made; the gain near 1 is still open.** Scratch decks of the
buffer alone on the same tank (its input's duty 45 / 50 / 55 %, 35 fF on bo, one ngspice each,
design session of 24 December on the cells of 98fb98c) located the gain: the stages 1 and 2 keep
the duty (the differential oa - ob crosses zero for 43.6 % of a period at tt from a 45 % input,
43.4 % at ss), and stage 3 adds the rest. Its inverters trip on oa alone, a slow node (it swings
0.3 to 1.2 V at tt as a triangle, not a square) whose average follows the duty through the 20 k
feedback. Attempts, bo's duty at 45 / 50 / 55 % in (tt unless named):
1. 20 k made 5 k or 10 k: 30.7 / 46.5 / 65.5 and 40.8 / 51.5 / 61.5 %; ss at 10 k 18.2 / 45.8 / 75.1 %.
2. The 20 k to a replica of the inverter's trip point (a self-biased 0.84 / 0.42 um inverter,
   200 fF) instead of to oa1, 4 to 10 k: 17.7 / 61.4 % / no edge at 4 k; worse at every value.
3. A latch on oa, ob in place of the 20 k (0.84/0.42 to 1.5/0.6 um): it held oa and ob, no
   output edge; a weak latch on oa1, ob1 beside the 20 k: 37.1 / 50.9 / 64.7 %, runts at ss.
4. No feedback: no output edge at 45 and 55 %.
5. The two first inverters with shared sources on 200 uA tails (a pseudo-differential pair):
   38.0 / 64.1 % / no edge.
6. Stage 2's copies at twice the current: 28.5 / 45.4 / 57.7 %.
7. Two small inverters (1/2 um, then 2/4 um) between the first inverter and the driver, so that
   the first inverter in the 20 k loop drives about 5 fF: 42.2 / 52.1 / 61.8 %, ss 34.0 / 51.1 /
   66.5 % with full swing, ff 42.8 / 50.3 / 57.7 %. Kept (commit ae1b68a): it mends the runts at
   ss. A larger driver behind it (6/12 or 9/18 um) gave no edge at ss.
With the corrector as its load (the duty bench at ae1b68a), bo reads 41.6 / 62.2 % at tt, 27.1 /
72.1 % at ss and 42.8 / 57.7 % at ff: the gain is still 2 to 4.5.

The corrector was then widened to take it (four adjust stages in place of two: failure note
"dcc: the corrector's integrator at its range's ends at ss"), and the duty bench reads
duty_trimmed 50.41 / 50.31 % at tt, 49.31 / 50.61 % at ss and 49.17 / 49.26 % at ff (45 / 55 %
in, commit c03c607), met; but at ss the corrector works at its range's ends, with its
integrator's pair 6.6 mV into triode at 55 % in. A buffer whose duty error gain is near 1 would
need stage 3 to decide on oa - ob, not on oa; none of the attempts above did that at 2.4 GHz.

**Fix (issue 22, item 1; design review R-18): made.** circuits/cml2cmos.spice is a new cell in
which every threshold is its signal's own average: the tank AC-coupled (100 fF) into an lvt pair
on a saturated 300 uA tail with 3.2 k resistor loads, each load AC-coupled (50 fF) into an
inverter self-biased by 51 k from its output, weak cross-coupled inverters between the two sides,
then the drivers. A differential pair's differential output is an odd function of its input, so
its zero crossings are the tank's; the coupling takes each side's average out, and the
self-biased inverter's input sits at its output's average, which pulls the duty toward 50 %
instead of pushing it away. The duty error gain is now a small number of either sign.
The tank's duty in the benches is now a second harmonic in series with the pins (zero average),
not an offset in series: the coupling blocks an offset that stands in front of it, so with the
offset form the new buffer reads a gain of 0 (tt, 0.17 V a side, 45 / 55 % in: 49.61 / 49.61 %
out, scratch deck), which says nothing; the buffer's own offset (its pair, behind the coupling) is the bufmm
bench's. Figures, buf part at the smallest swing (buf_duty_gain; out's duty at 45 / 55 % in):
- tt_025C_1v80: -0.114 (50.81 / 49.68 %), vco part of the same run (`benches/dev.sh tt DIR python3
  benches/bench.py part vco buf` at 5194b8b's cells, swing 0.2591 V);
- ss_125C_1v71: -0.178 (51.74 / 49.97 %), ff_n40C_1v89: +0.061 (49.23 / 49.84 %), the buf part
  alone with the vco figures of the duty bench's deck (swing 0.1689 / 0.33 V, design runs of
  3861947) at 5194b8b.
Scratch decks of the buffer alone (35 fF on out) at 0.17 V a side gave -0.17 / -0.10 / +0.06 at
ss / tt / ff, +0.08 at ff at 0.45 V a side and -0.24 at ss at 0.12 V.
Attempts on the way, the failures of the new cell's first cut (scratch decks, build/dev/buf):
1. The pair's gate bias from two stacked diodes (an lvt replica over a tail unit) put the tail
   node at 0.79-0.83 V at tt and the pair's drains 0.96 V low: the pair went into triode on each
   peak. Fixed with the replica over 17 k (the tail node at 0.37-0.41 V, 0.18-0.24 V of margin).
2. First inverters 1 / 2.5 um and the next 2 / 5 um: the output's duty spread over 49.80-52.10 %
   in ten mismatch samples at tt (0.2615 V a side), one sample 0.1 % outside 50 +/- 2; at 2 / 5
   and 3 / 7.5 um 49.41-50.68 %.
The corrector then works in the middle of its integrator's range (margin part, margin_dcc_vc_place,
vc at 37.1 % at tt and 40.1 % at ss, scratch runs of 5194b8b).
