# div: at fmin the first static segment held one period where three were due

**What failed.** The divider part's static decks at the VCO's fmin were cut to the shortest plan
(3.0 N input periods a segment, REPS_FMIN) to hold the part's deck time; at ss_125C_1v71 the
bench stopped: "div_fmin_static_16_31_20_27: 1 periods checked in a segment of modulus 16, 3
needed" (the part's own guard against a check that checks too little).

**Run.** benches/dev.sh ss at commit 8c07838 with the stand-in VCO figures (swing 0.175 V, Rp
194 ohm, 2.246 GHz).

**Cause.** The first segment of a deck had 3.0 N + 1.5 N input periods for start-up; the first
edge of div came at 27.5 input periods (1.7 N for N = 16: the tank builds up over a few cycles
and the chain fills), so only two edges and one period fell after it.

**Fix.** static_plan gives a deck's first segment at least 4.6 N + 1.5 N input periods (the
length it had before, FIRST_REPS) whatever reps the later segments take; commit 2fcda9d.
