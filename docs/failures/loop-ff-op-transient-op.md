# loop: the ff operating point fell back to a 10 us transient

(The title names the first deck seen; the blocks bench's decks that hold the divider showed the same.)

**Run.** CI run 19 (clean clone of f5d265f, the VCO of the 4.4 mA tail, the re-sized cml23 and
the AC-coupled output buffer): the loop bench at ff_n40C_1v89 sat in its operating-point deck
(cycles_pre1_op, the start state of the ten transistor cycles, benches/parts/loop.py start_state)
for over an hour; the same deck took 219 s of CPU at tt and 23 s at ss in the same run.

The blocks bench at ff_n40C_1v89 in the same run: every deck that holds the divider (the div
part's static, phase and MASH decks, model_div, margin_c2c) took 1,304 to 1,386 s of CPU against
10 to 65 s at tt, and the bench ran into its 100-minute time-out; margin_c2c at ss took 584 s.

**Cause.** In a copy of that deck (scratch runs at nice 5 beside the CI run) Newton, dynamic and
true gmin stepping and source stepping all failed at ff, and ngspice fell back to its transient
operating point with the default settings (10 us at 100 ns steps), once for each of the event
solver's analog solutions: the MASH's standard-cell flops run through XSPICE, and the log shows
the whole sequence seven times. Taking the divider out of the copy (div held by a source) let
true gmin stepping converge in 5 s; taking the output buffer and the corrector out did not help.
cml23's clock pairs sit behind its coupling capacitors at exactly vb, so the 0.1 V that the
operating-point deck puts between the tank's two sides (Vofs) no longer reaches its latches, which
sit at their balance; .nodeset on cml23's latch nodes and on c1 did not move gmin stepping.

**Fix.** Every deck of the command benches sets `optran 1 1 1 10p 10n 0` in the .spiceinit that
benches/spice.py writes: the DC methods are still tried
first (tt and ss keep the operating point they found), and the fallback transient is 10 ns at
10 ps steps. The copy at ff then ended in 3 min 53 s with every node between -0.13 and 2.04 V
and no varactor overflow; a straight transient without the DC methods (`optran 0 0 0 10p 10n 0`)
overflowed the varactor's cosh in its second event iteration and wrote nodes of 10^5 V, so the
DC methods stay first. The ten cycles' deck starts from that state with uic and the real tank,
as before. A copy of the blocks bench's ff deck div_static_16_31_20_27 with it ran in 52 s (47 s
of CPU, against 1,386 s in CI run 19) and measured the same supply currents and tank levels to
four or five digits (ivdd -2.40471 / -2.40484 mA, pmax 1.12743 / 1.12737 V). Decks whose DC
methods converge never reach the fallback, so their figures do not move.

**At tt, the same deck in the same run failed outright**: "Convergence problems at node (d_div).
DC solution failed" (the loop bench at tt stopped there, after its settling run). div, the MASH's
clock, sits near its bridge's threshold while the divider's latches are at balance, and the event
solver flipped d_div between analog solutions until it gave up. In the operating-point deck the
MASH's clock bridge now reads a held low instead of div (the run that starts from its nodes has
its own bridge on div): a copy of the tt deck with both changes ended in 62 s, two event
iterations, every node between -0.07 and 2.00 V.
