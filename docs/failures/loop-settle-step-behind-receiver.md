# loop: the settling run's phase step reaches the PFD as about 0.8 ns, not 0.5

**What failed.** The settling run is to start from a 0.5 ns phase error (div early). Read at the
PFD's inputs, its first error is -821.6 ps at tt (loop bench design run at 41551ec, the run
folder's settle.txt) and -822 / -891 / -765 ps at tt / ss / ff in the model-agreement helper's
runs (bench run-time record, "Design runs of the model's agreement").

**Cause.** settle() places the reference source's edge PHASE_STEP after the div edge that it
picked (t_first = t_pick + PHASE_STEP). Since R-10 the reference reaches the PFD through the pad
and the receiver (circuits/refrx.spice), 228 to 354 ps later than at pll's pin, so the PFD sees
the step plus the receiver's delay. The ten cycles already take that delay off their source
(t_first = t_pick - rx_delay); the settling run was not changed with them.

**Consequence.** Every figure of the settling run is still a step response, from a larger step:
settling by count, phase_err_ps and locked are judged after it, and the model's comparison
(step_err_pct) starts the model from the settling run's own measured first error, so the two
traces compare like with like; step_err_pct divides by 0.5 ns, not by the larger step, so it
reads high rather than low.

**Fix, not yet made.** Take the receiver's delay off the source's edge, as the ten cycles do,
with the delay read from the settling run's own first run (first_run now returns it). Not made in
this session: CI run 16 was already running on 2cd4b00 and no second whole run fitted the
session; it stands in signoff/pending as miss-settle-step-at-pfd.
