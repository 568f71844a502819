# loop: the settling run's last cycle dropped, and the ten cycles' hold judged on the absolute error

**Run.** CI run 14 (clean clone of commit b36fbf3), loop bench at ss_125C_1v71.

**What failed.** (1) The settling deck stopped after 636 reference cycles, its last 20 charges
within 0.2 fC; the bench read only 635 of them (the waveform's last point fell a rounding short
of the last window's end, and the bench cut every series to the windows the waveform held whole),
so the run of 20 was broken at 19 and settle_settled read 0. (2) The ten cycles' errors ran from
-689 to +106 ps about a mean of -277 ps; cycles_held judged |error| against 676.6 ps (the MASH's
reach plus 50 ps) and read 0, though every error lay within 412 ps of the mean.

**Cause.** (1) Two counts of one run: the deck's cycles and the waveform's whole windows. (2) ref
is aligned to one div edge, which carries the MASH's own deviation at that cycle: the errors about
that edge may reach twice the reach; the reach bounds the distance from where a constant ratio
would put div's edge, which the ten errors' mean stands for.

**Fix.** (1) settle_cycles takes the deck's count: every one of its cycles keeps its ref edge
and error (the bench stops if one is missing), and only the printed trapezoidal sum of a window
the waveform does not hold whole reads nan. Rejudged from CI run 14's own ss files: settled after
636 cycles, locked, phase error 5.86 ps. (2) hold_about_mean: every error within the bound of the
ten errors' mean, the distance printed as cycles_max_dev_ps (412 ps at ss in CI run 14); the
planted runaway of the review table (no second-stage differentiator) still reads far past it.
Tests for both in the loop's measurement tests.
