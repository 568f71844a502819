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

**What was tried.** The criterion is the specification's (64 clean cycles, a count of 64 +/- 1),
so it is kept, and the lock claim itself stays a listed miss. A longer CLEAN (128 catches errors
over 4.7 MHz and adds 0.64 us to lock time) was not taken: it departs from the specified count and
still misses smaller errors.

**Fix (of the consequence).** rtl/seq.sv takes a loss of lock within SOON_CYC = 1,000 reference
cycles (10 us) of the claim as a false claim and handles it as ACQ's time-out: the neighbouring
band once, then CAL_FAIL. A slow slip of error e leaves the 2.5 ns window within 2.5 ns / (10 ns
x e) = 0.25 / e cycles of entering it, so every error above 2.5e-4 (0.6 MHz at 2.4 GHz) is lost
within those 10 us; a real loss later (the loop opened, the VCO moved) still takes the
auto-relock path. DR-2's way out now holds for this case.

**Runs.** Before the fix: tb/ctrl_loop_tb.sv case 12, `make -f mk/rtl.mk tb-logic` (Icarus 13)
and `tb-sva` (Verilator 5.046), commit 67cbeeb; the same figures at five reset lengths. After it
(commit 8587ac1): case 12 claims lock after 4.45 us, loses it
0.33 us later, and ends in CAL_FAIL 0.44 us after the claim (the band forced, so no retry); the
logic bench's case pinned (the VCO held 4.0 MHz off around the model at the tt table, auto-relock
on) claims lock 9.03 us after reset, loses it 0.05 us later, tries band 3, and ends in CAL_FAIL.
Both print the claim as a listed miss (known_misses = 1, misses = 1), not among the passes.
