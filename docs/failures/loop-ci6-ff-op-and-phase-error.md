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

**Cause of the 30 ps (23 December, from CI run 6's tt run folder).** Not a leak and not the
varactors: the pump's charge per reference cycle through Vicp, against the phase error, falls on a
line of slope 0.19 fC/ps (Icp) that crosses zero charge near -70 ps, and the settling run was still
walking down that line (-29.5 ps and +7.6 fC a cycle at 2 us) on the slow tail of R1 C1. The
loop's static phase error is -70 ps: div's edge at vdd/2 comes 70 ps before ref's. div rose in
168 ps (20-80 %) out of the MMD's two-inverter buffer (N 1 then 2 um) into about 90 fF (the PFD's
dn flop and its dummy flop, the divd line, two 30 fF wires), against ref's 11 ps; a scratch deck of
the PFD alone (ref ideal, div through that buffer) took div to the dn flop's q 65 ps later than ref
to the up flop's at tt (75 ps at ss, 52 at ff). The pump bench drives ref and div through
identical inverter pairs, so it never saw it.

**Cause of the ff failure.** The same scratch work on the failed deck: its operating point
converges in seconds without the output path, and fails with the output buffer alone put back;
with the buffer's inputs 0.1 V apart it converges in 8 s, output path and all. With tp = tn
exactly, the buffer's inverters sit at their trip points. A supply ramp instead does not serve:
the bias's start-up takes microseconds (its pull-up is a 10 um long PMOS into 50 fF), and the VCO
stayed still after a 2 ns ramp.

**Fix.**
1. mmd.spice: div's buffer is four inverters tapered by two (N 1, 2, 4, 8 um): div rises in about
   40 ps, and the PFD-alone deck's difference falls to 17 / 20 / 14 ps at tt / ss / ff.
2. The settling run takes the architecture's two-run form at every corner (FORM in
   benches/parts/loop.py): CI run 6's transistor settling runs took 34.7, 32.8 and about 40 minutes,
   over the 30 at which the twins take over. The ten cycles stay on transistors.
3. The ten cycles' decks start from a node file (start_state in benches/parts/loop.py): an
   operating-point deck of the same circuit with the buffer's inputs 0.1 V apart writes every node,
   and the deck starts from it with uic, vcp and vctrl held at the preset through 10 ohm switches
   for its first 3 ns. Without the hold, the varactors' charge model threw vctrl from 0.895 to
   1.045 V in the first nanosecond under uic; with it vctrl stayed within 0.869-0.918 V over the
   first run, as with an operating point (scratch runs of CI run 6's failed ff deck, 4.4 minutes).
The loop bench's runs after the fix are in the bench run-time record.
