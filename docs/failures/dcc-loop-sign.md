# dcc: first cut had a positive duty loop

**What failed.** The first netlist of circuits/dcc.spice drove `out` from the branch b1 = not x3
(three inversions after `in`), so `out` was the inverse of `in`. The output chopper's chop = 0
mapping (vca = yn, vcb = yp) had been worked out for an `out` in phase with x2. The loop was
therefore positive: from the DC operating point the integrator stayed at its rails (vca 0.03 V,
vcb 1.68 V), out stopped crossing vdd / 2, and no duty could be measured.

**Run.** /work/dev/dcc/run.py tt 0.45 0 300 (deck /work/dev/dcc/runs/tt_d45_c0/dcc_test.sp,
corner tt_025C_1v80, 45 % input, chop 0, trim 100000).

**Cause.** An inversion miscounted in the output split: a1 = x3 through the transmission gate,
b1 = not x3, and each final driver inverts once more.

**Fix.** The final driver on a1 now drives `out` (out = not a1 = x2, in phase with `in`) and the
one on b1 drives `outb`. The subcircuit's header comment states the chain's polarity so that the
chopper mapping can be checked against it.

The scratch decks .include circuits/dcc.spice; the figures above came from the cut described
here, since replaced.
