# loop: CI run 6, the ff cycles deck's operating point and a 30 ps phase error

**Run.** CI run 6, clean clone of commit 458ccbb (bench run-time record). The loop bench, all
blocks on transistors, after this session's cell changes: six varactor groups in vco.spice (Kvco),
the PFD's reset delay from a mirrored charge current and a dummy flop on div (pfd.spice), the
dump node held by 12 pF and a class-AB follower (cp.spice), cml2cmos_hi after cml23 (mmd.spice),
and the corrector's integrator on a 10 uA tail (dcc.spice).

**What failed.**
1. ff_n40C_1v89: the settling run ran to its end (2.05 us; its lock plot shows the phase error
   at about -20 ps over the last microsecond), then the ten cycles' first run (cycles_pre1, with
   the output path in) failed at its operating point: dynamic and true gmin stepping and source
   stepping failed ("singular matrix: check node xpll.xvco.xvpc.p2", the internal node of
   varactor group c), and the transient operating point stopped on "1641.11 out of range for
   cosh" in the varactor model. The bench stopped; loop_lock, loop_phase_error, loop_count and
   loop_sign have no ff value.
2. tt and ss: both locked (settle_locked 1, count_ok 1, sign_ok 1 with gains of 184.6 and 156.8
   uA), but phase_err_ps, the largest error over the last 20 reference cycles, read 30.32 and 27.79
   ps against 20 (CI run 4: 7.83 and 11.69). The lock plot at tt shows an overshoot of +70 ps at
   0.4 us and then a slow fall through zero near 0.9 us to about -30 ps at 2 us, still moving,
   with vctrl flat at 0.850 V: a slow tail or a static offset, not yet told apart.

**Cause.** Not found yet. Suspects, to be separated one change at a time on the loop bench at tt
and ff: (a) the six varactor groups: the loop's operating point at ff now meets a singular node in
one of them (the VCO bench's decks start from their own operating points and never met it), and
their load on vctrl rose to 2.26 / 1.83 / 2.63 pF at 0.4 V (tt / ss / ff), above C3's 2.4 pF at
ff, which moves the filter's poles; (b) the PFD and pump changes, which move the charge at zero
offset (the pump bench reads under 1 fC a cycle there, about 5 ps of static error at Icp) and the
gain at small offsets; (c) cml2cmos_hi's longer delay inside the divider (a constant delay does
not move the locked phase error as the loop bench measures it at the PFD's inputs).

**First separation (21:34-21:54, after the run).** The failed deck (cycles_pre1 at ff, taken from
CI run 6's run folder with its output redirected) was run twice with ngspice alone, each under a
15-minute time-out: as it was, it failed again the same way within 5 minutes, this time on
"1641.11 out of range for cosh" in group f's varactor (b.xpll.xvco.xvnf.bcg: the top group, whose
gate resistors go to vdd itself); with only the vco subcircuit swapped for the one of commit
8ca643d (four varactor groups) and every other cell as in CI run 6, its gmin and source stepping
failed as well (singular node in group a), and its transient operating point had not ended when
the time-out stopped it at 15 minutes (no cosh error). In CI run 4 the same deck, on the cells of
then, took 6.6 minutes in all. So the old varactors do not bring the deck through either: the
operating point at ff is hard with this session's other cells too, and the six groups make it
fail outright. The 30 ps phase error at tt and ss is not yet separated.

**Fix.** Not made yet: the loop's rows stay failed, not pending, until it is found; the next CI run
follows the fix.
