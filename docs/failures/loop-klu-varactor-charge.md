# loop: KLU stopped the settling run in the varactor's charge model

**What failed.** With `.option klu` the all-transistor settling run stopped with the time step
collapsed in the kit varactor's charge model: at 13.9 ns with the output path in and at 404 ns
with it out (review of the first landing, R-1, on a clean clone of the landing), between 43 and
604 ns in the landing's own CI runs, and at 0.33 ns with 1.5 pF more on vctrl.

**Cause.** sky130_fd_pr__cap_var_lvt is a `q=` capacitor (log(cosh())) in series with a nonlinear
resistor to an internal node. ngspice builds it from a B-source whose current is the charge
(1e-14 to 1e-12, under abstol), a 1 H inductor and a VCCS: a node pair whose matrix entries span
many decades. With KLU the step was cut there until it collapsed; with abstol 1e-16 the same decks
stopped at once. The repeated-PWL reference (failure note "loop: trap integration collapsed on the
varactor model") was a second, smaller trigger; ref is now written edge by edge.

**Fix.** The loop decks use ngspice's default sparse solver (no `klu`), with gear (order 2) and
the largest step at 50 a VCO cycle, as the review's runs that showed it. Nothing else changed: no
tolerance, no device and no circuit.

**Runs that show it.**
- Review of the first landing (R-1): both failing windows ran clean on the sparse solver; the tt
  deck without the output path ran 2.05 us in 25 minutes and locked within 9 ps; the whole
  pll.spice with the output path ran to its end in 54 minutes; the ss and ff loop parts locked.
- The repaired cells (junctions in every device, MIM C3 of 1.8 pF), commit 6519829, loop bench at
  tt_025C_1v80 by `signoff sim signoff/lavssc.toml loop --corner tt_025C_1v80` (design run): the
  settling run ran its 2.05 us to the end in 25.1 minutes beside five other runs and locked within
  8.0 ps; `make lock-full` (commit cca355a, the whole pll.spice, output path in) ran its 2.05 us
  in 52.9 minutes and locked within 7.37 ps.
- With C3 = 2.4 pF (commit f69a228), the loop bench at all three corners side by side (design
  runs): every settling run ran to its end in 24.5 to 27 minutes and locked (the bench run-time
  record, "design runs of the loop bench").
