# loop: the ff operating point fell back to a 10 us transient

**Run.** CI run 19 (clean clone of f5d265f, the VCO of the 4.4 mA tail, the re-sized cml23 and
the AC-coupled output buffer): the loop bench at ff_n40C_1v89 sat in its operating-point deck
(cycles_pre1_op, the start state of the ten transistor cycles, benches/parts/loop.py start_state)
for over an hour; the same deck took 219 s of CPU at tt and 23 s at ss in the same run.

**Cause.** In a copy of that deck (scratch runs at nice 5 beside the CI run) Newton, dynamic and
true gmin stepping and source stepping all failed at ff, and ngspice fell back to its transient
operating point with the default settings (10 us at 100 ns steps), once for each of the event
solver's analog solutions: the MASH's standard-cell flops run through XSPICE, and the log shows
the whole sequence seven times. Taking the divider out of the copy (div held by a source) let
true gmin stepping converge in 5 s; taking the output buffer and the corrector out did not help.
cml23's clock pairs sit behind its coupling capacitors at exactly vb, so the 0.1 V that the
operating-point deck puts between the tank's two sides (Vofs) no longer reaches its latches, which
sit at their balance; .nodeset on cml23's latch nodes and on c1 did not move gmin stepping.

**Fix.** The operating-point deck sets `optran 1 1 1 10p 10n 0`: the DC methods are still tried
first (tt and ss keep the operating point they found), and the fallback transient is 10 ns at
10 ps steps. The copy at ff then ended in 3 min 53 s with every node between -0.13 and 2.04 V
and no varactor overflow; a straight transient without the DC methods (`optran 0 0 0 10p 10n 0`)
overflowed the varactor's cosh in its second event iteration and wrote nodes of 10^5 V, so the
DC methods stay first. The ten cycles' deck starts from that state with uic and the real tank,
as before.
