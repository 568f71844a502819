# cml23: the swallow split over two edges once mpb carried its drawn wiring

**What failed.** In the divider's chain (the cml23 bench's chain run: cml23, cml2cmos_hi and the
three tspc23 of mmd.spice, cml23's modin closed by the first tspc23) at ss_125C_1v71, 2.736 GHz,
0.67 of the swing budget (0.1675 V a side), with the wiring of the drawing's extraction put on
the schematic's nets (about 20 fF on mpb, 5 fF of it to modin, against the 5 fF estimated), cml23's
F gave periods of 2.25 and 1.73 input periods where 3 and 2 were due (modulus 31), and 1.74 where 2
was due (modulus 17): div's periods still came out right, but the swallow was split over two clock
edges. With the 5 fF estimate the same run was clean.

**Runs.** Scratch decks in build/h of this worktree (chain run of benches/cml23_fmax.sp at
fin = 0.95 x fmin + 0.6 GHz, sw = 0.67) on circuits/cml23.spice of 000f93a with the drawing's
per-net wiring added (cell copy c1x), and the loop's edges read from the waveforms (probe runs
pc_c1 and pc_c1x).

**Cause.** The loop that carries modin back into cml23: the clock edge that raises F, then F to
c1 (cml2cmos_hi) 310 ps, c1 to modin (the first tspc23) 165 ps, modin to mpb (the NAND) 91 ps with
5 fF on mpb and 146 ps with the drawn 20 fF. mpb then fell 1.97 input periods after the clock edge
that raised F, at the edge that reads it (2.0), and rose again 4.97 input periods after it, at the
edge that must not swallow a second time (5.0). The master of F took neither value cleanly.

**Fix.** First the NAND doubled (NMOS 3 um in series, PMOS 6 um): 103 ps, and the chain divided
right at 2.736 and 2.886 GHz (cell copy c1xn). But with the cell's own 13 fF of wiring on modin also
put on the schematic, modin rose later (c1 to modin 204 ps) and the bench's chain run at 2.736 GHz
failed again at both swings (`signoff sim build/cml23_sch.toml cml23 --corner ss_125C_1v71`, the
schematic with the drawn wiring, before this fix: fmax_chain_ghz 2.436). So the NAND became an
inverter of modin (3 / 6 um, no series NMOS; p, static within a divider period, gets its own
minimum inverter and a parallel 4 um switch in the G = 1 side: NOT modin OR NOT p is NOT mp), and
tspc23's modout inverter went from 2/3 to 4/6 um (c1 to modin 176 ps). modin to mpb then takes 65
to 82 ps and mpb falls 1.79 input periods after the clock edge that raised F at 2.736 GHz. The
schematic's wire loads now follow the drawing's extraction (circuits/cml23.spice, its header); the
bench's figures on it are in the bench run-time record, section "cml23 schematic and bench".
The loop still closes within about 0.2 input period of the read at 2.9 GHz at ss (a scratch chain
run at 2.886 GHz, 0.67 of the swing, split a swallow on modin's falling edge: mpb back up 5.01
input periods after, the read at 5.0); the largest part left is cml2cmos_hi's 310 ps from F to c1.

**Still failing on the extraction.** The drawing of 2af2ade's sizes (drawing 44b9a27 of branch
wip-draw), run with this bench of 2af2ade (tank 0.25 V a side) at ss on that branch, divides right
held at every step, but in the chain at 2.736 GHz modulus 31 read 32 and 17 read 18 at the full
swing, 31 read 35 with F split 2.32 / 1.65 input periods at 0.67 of it: fmax_chain_ghz 2.436.
The drawing holds more on the loop's nets than the schematic's estimates (pb 20 fF against 5,
modin 16 against 13, mpb 22 with 6.5 to modin, dn 28, the tails 22-27). A scratch chain run of the
schematic with those loads added (cell copy c3x, the tank of cd2262b, 0.300 V a side) ran clean at
2.74 GHz at both swings, with mpb back up 4.96 input periods after the clock edge that raised F
(the read at 5.0): the margin on modin's fall is about 15 ps. Doubling tspc23's modout inverter
again and the mpb inverter to 4 / 9 um gained 0.03 input period there (c3xf). Not tried yet: a
faster cml2cmos_hi (310 ps of the loop), less wiring on modin, mpb and pb. The row stands in
signoff/pending with the extraction's figure.
