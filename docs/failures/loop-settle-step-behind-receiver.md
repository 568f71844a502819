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

**Fix.** The source's edge now leads the compared div edge by PHASE_STEP less the receiver's
delay that the settling run's own first run reads (settle() in benches/parts/loop.py, as the ten
cycles do). In the loop bench's design run at 79db1b3 (`signoff sim signoff/lavssc.toml loop
--corner tt_025C_1v80`, 03:08 to 03:35, 24 December) the first error at the PFD read -537.2 ps
(against -821.6 before); the 37 ps left over is the receiver's delay with the PFD running
against the first run's, where it is off. The run settled after 468 cycles (527 before, the
smaller step), phase_err_ps 7.278, step_err_pct 2.397 (3.227 in CI run 16).
