# lock_det: a slow slip passes the 64-cycle criterion

**What failed.** In ctrl_loop_tb's case 12 (Icarus; idealised loop), band 4 forced by override and
pinned at 2404 MHz, 4 MHz from the 2400 MHz the loop wants: lock was claimed 4.45 us after start
and lost 0.33 us later. The specified criterion (64 clean cycles and a div count of 64 +/- 1 over
them) was met by a loop that was not locked.

**Cause.** A frequency error e slips the phase by 10 ns x e a reference cycle; the clean window is
about 2.5 ns wide (1.25 ns either side). Below about 0.39 % (9.4 MHz) the phase takes more than 64
cycles to cross the window, and the count over 64 cycles (64 x (1 + e)) still reads 64 or 65. DR-7's
case, 20 MHz (0.83 %, 83 ps a cycle), crosses in about 30 cycles and is caught (lock_det_tb and
ctrl_loop_tb: no lock). A pinned band this close happens only when a band table is wrong by its
whole reach; band_cal's CAL_FAIL threshold (40 MHz) does not see it, since the table at vdd/2 is
right.

**Consequence.** The loss comes within about 120 cycles, so lock toggles; with auto_relock the
search chooses the same band again and CAL_FAIL is never reached (DR-2's way out is missed for this
case); the model's "no LOCKED with a frequency error" assertion would fire.

**What was tried.** Nothing changed in the RTL: the criterion is the specification's. Options for
the lead: CLEAN as a longer count (a parameter of lock_det and lavssc_ctrl already: 128 catches
errors over 4.7 MHz and adds 0.64 us to lock time), or a loss soon after the claim treated as an
ACQ failure (retry, then CAL_FAIL).

**Run.** tb/ctrl_loop_tb.sv case 12, `make -f mk/rtl.mk tb-logic` (Icarus 13) and `tb-sva`
(Verilator 5.046), commit 67cbeeb; the same figures at five reset lengths. Printed as a listed miss
(known_misses = 1), not among the passes.
