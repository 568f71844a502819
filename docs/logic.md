# Logic: what the parts still to come must keep

The logic of lavssc (sequencer, band search, lock detector, registers, spread profile, trim) comes
with the specification's next step; the plan in the architecture document, section "Logic",
describes it. The rules below come from the second review of the plan and from this step's
simulations, and bind those parts when they are written. Each part is on the pending list.

- band_cal: keep every count made during the search and choose the band whose count is nearest
  2.394 GHz among all of them, not only among the last pair; the fourth count stays, for code 0.
- ssc_tri and seq: with spread off, hold the ratio at exactly 24 (integer 24, fraction 0, the
  MASH's accumulators cleared); run the MASH at 23 + frac only while spreading. At 1 - 2^-24 the
  MASH puts a 23, 25 pair into the loop from cycle 5,793 on (Icarus run of rtl/mash11.sv; 5,794
  since its pipeline).
- dcc_trim: the corrector's chop swaps only the integrator's input and output (circuits/dcc.spice);
  the comparator is not chopped. Invert the chop = 1 reading and decide from both: they agree on the
  sign of the integrator's offset whenever it exceeds the comparator's. A disagreement means the
  offset is within the comparator's own (about 0.27 % of duty fixed in the cell) and ends the step.
- Any logic that runs inside the transistor loop deck goes into the same Icarus .vvp as the MASH,
  or runs under Verilator: ngspice holds one Icarus simulation a process.

## The RTL as built (rtl/, issue 8)

One module a file, synthesisable SystemVerilog; counts are parameters (defaults as specified) so a
bench may shorten them. Two small cells serve every crossing: sync2 (two-flop synchroniser of a
level that leaves a flop) and rst_sync (asynchronous assert, release on the domain's second edge).

**lavssc_ctrl** (the top). Four clock domains: ref_clk (regs, seq, band_cal's search, lock_det's
decisions, dcc_trim), div_clk (band_cal's counter, ssc_tri, mash11, the p flop), refd and divd
(lock_det's samples and its divd counters), each with its own rst_sync. Into div_clk cross cal
and the spread request (a flop, then sync2) and the triangle's top, 24 bits taken from FRAC_NOM
only while the loop is held (cal or pd), so it is static whenever the div side reads it; a
FRAC_NOM under the triangle's depth is raised to it before that flop, so the crossing carries the
flop's output alone. p is a
div_clk flop: 0 (N = 16) while cal, else mash11's code (8, N = 24 exactly, with spread off). lock
is lock_det's verdict in the LOCKED state only, so never with cal_fail. Assertions (Verilator;
under `ifndef SYNTHESIS`, and out of Icarus, which has no property implication): modulus 22..25
while spreading, exactly 24 with spread off and out of band search, 16 in band search, the MASH's
accumulators clear (its pipeline holding N = 24) with spread off, en = 0 whenever cal = 1, band
steady while locked, no lock with cal_fail; in ssc_tri, the triangle's top never under its depth.
Benches that release rst_n before div_clk's first edge must give rst_n a falling
edge (Icarus resets an always_ff only on the event; the circuit resets on the level).

**seq.** RESET (pd) -> BIAS (1 us; cal = 1 already, so vcp is at vdd/2 before the first count;
BIAS ends before the VCO's tail filter has settled, so the first count, of code 4, reads low and
the search does not reach codes 5 to 7) ->
CAL (band_cal) -> ACQ (cal falls; en rises 8 ref cycles later, once the divider has left N = 16)
-> LOCKED. ACQ times out 8 us after en rose: the neighbouring band toward the target (code + 1 if
the chosen band counted fast) is tried once after 1 us held at vdd/2 (RETRY), then CAL_FAIL
(cal = 1, en = 0, cal_fail = 1), left only through RESET. A band override skips the search and has
no second try. A loss of lock within 1,000 reference cycles (10 us, SOON_CYC) of the claim is
taken as a false claim and handled as ACQ's time-out (the neighbour once, then CAL_FAIL): a VCO
held a few MHz off slips through the 64-cycle criterion slowly (failure note "lock_det: a slow
slip passes the 64-cycle criterion"). A later loss: with auto_relock a new band search; without
it the loop keeps its band and lock_det may claim lock again. CTRL.start = 0 returns to RESET from any state. STATUS
state codes: 0 RESET, 1 BIAS, 2 CAL, 3 ACQ, 4 LOCKED, 5 CAL_FAIL, 6 RETRY. Outputs are flops set
from the next state.

**band_cal.** Counts div_clk edges over 160 ref cycles (10 MHz a count at N = 16) after 16 cycles
of settling per band; the error of a count is |10 x count - 2394|. Three binary decisions from
code 4 (a count above the target keeps the bit), then the other band of the last pair (the last
trial's neighbour toward the target; code 0 when that was never counted; none when code 7 counts
fast). Every count is kept and the nearest chosen (the first count of code 4 is made before the
VCO runs), the first on a tie. fail when the nearest is
more than 40 MHz (four counts) off: no band reaches the target at vdd/2 (CAL_FAIL at once). The
count crosses as a held value with a synchronised done flag; a div_clk that does not run reads 0
after 64 ref cycles. CAL_INFO (0x18) gives the chosen count. A count's error and its side are
registered in a state of their own (ERROR, one ref cycle between the read and the decision), so
that the multiply by ten and the subtractions have a reference period and the comparison with the
best so far another (issue 11; failure note "flow: setup misses at the slow corner in mash11 and
band_cal's decision"): 40 ns on a search of about 8.4 us.

**mash11.** A MASH 1-1, 24-bit accumulators, pipelined: the second accumulator adds the first
one's registered residue and the first stage's carry is delayed a cycle to meet it, so each 24-bit
addition has a divider period of its own; N = 23 + c1(z^-1) + c2 - c2(z^-1), the noise transfer
(1 - z^-1)^2 unchanged, the fraction one cycle later. With spread off the accumulators and c2's
differentiator are clear and the delayed carry is held at 1, so the pipeline holds N = 24: the
first code after spread rises is that 24, then the unpipelined MASH's sequence follows exactly, one
divider cycle later (Icarus, 30,000 cycles against the unpipelined module with the fraction
stepping: no mismatch).

**lock_det.** up flopped on refd, dn on divd (pll's upl and dnl: the PFD's taps after its
flops); a reference cycle is unclean when either is high (the window is the delay line's less the
reset delay and the tap's, either side: the pfd bench's pfd_ld_window_ns, row pfd_ld_window). Lock: 64 clean cycles in a row and a div
count over them of 64 +/- 1 (a Gray counter on divd, synchronised); a count outside starts again.
Loss: 4 unclean among the last 16 (sliding). Off (cleared) while en = 0.

**regs.** The fixed map (CTRL, FRAC_NOM = the triangle's top, reset FFFFFF; BAND_OVR; ICP_OVR,
reset 01; TRIM_OVR, reset 100000; STATUS) plus CAL_INFO at 0x18 (chosen count, trim done, trim
ended on a disagreement). pready = 1; loss_of_lock is set over a clearing write in the same cycle.

**ssc_tri.** In div_clk: frac from the top down by 1258 LSB a cycle for 1,600 cycles and back
(3,200 cycles, 31.25 kHz in lock; 1 - 2^-24 down to 0.880028, 0.49988 % of 24). It starts at the
top and, when spread is switched off, runs to the end of its period before mash11's spread falls,
so neither switch steps the ratio by more than 6e-8; cal stops it at once. The ramp's decisions
(down, and the period's last cycle) are flops set a cycle ahead from the position, so that a step
of frac is one 24-bit addition and a select (Icarus, 200,000 cycles with run, hold and the top
changed at random, at the default and at a three-cycle ramp: frac and spread equal to the
module's form before, cycle by cycle).

**dcc_trim.** Bit 5 first: set the bit, chop = 0, wait 500 ref cycles, read cmp; chop = 1, wait,
read and invert. Agree: clear the bit when the duty reads above 50 % (a higher code raises the
duty at chop = 0, circuits/dcc.spice), keep it otherwise. Disagree: stop with the bit set (the
middle of what is left). Starts when lock is claimed (no trim override); a loss of lock before it
ends returns it to mid-code to start again; trim override bypasses it. The trim runs once a lock
claim and is not repeated while lock holds, so it holds the duty limit at the supply and
temperature where it was made. A trim made at 25 C misses the limit at 125 C.

**Runs (Icarus 13 and Verilator 5.046, this machine).** `make -f mk/rtl.mk rtl-check`: Verilator
-Wall lint of every file and of the top, clean; Yosys read_slang, hierarchy and proc with check
-assert, no problem; reset_x_outputs = 0; lock_det_tb (behavioural PFD with a 250 ps reset delay:
lock at cycle 64 with the MASH's +/-0.42 ns, none at 20 MHz fast or slow, at an 8.5 ns lead or a
2 ns lag, loss within 16 cycles of a 3 ns step), and ctrl_loop_tb (idealised loop: lock from reset
in 11.0 us on the band nearest 2.394 GHz, spread mean N 23.94000 over a period with 22 and 25 both
present, spread off exactly 24 over 20,000 cycles with the accumulators clear, trim of -1.7 % and
+2.3 % offsets to within one step, a disagreement ending the search at mid-code, retry on the
neighbour, CAL_FAIL after the retry and from the search, a nearest band outside the last pair,
DR-7's 20 MHz fast open loop with no lock, overrides), failures = 0, at five reset lengths (+rel).
The same ctrl_loop_tb built by Verilator with --assert (`tb-sva`) ran with no assertion firing;
with p's cal term removed in a copy, a_mod_cal fired; with band_cal's comparison reversed in a
copy, ctrl_loop_tb failed (band 0 chosen, no lock). Yosys synth of the top: 2,141 generic cells,
407 flops, no latch. Known limit: the failure note "lock_det: a slow slip passes the 64-cycle
criterion".

**Runs of issue 11's repair (commit 95892a6, this machine).** `make -f mk/rtl.mk rtl-check`:
Verilator -Wall lint of every file and of the top, clean; Yosys read_slang, hierarchy and proc
with check -assert, no problem; reset_x_outputs = 0; lock_det_tb and ctrl_loop_tb failures = 0
(lock from reset in 11.09 us on band 5, spread mean N 23.94000 over 3,200 cycles with 22 and 25
both present, spread off exactly 24 over 20,000 cycles with the accumulators clear), and the same
under Verilator with --assert (`tb-sva`), no assertion firing. `make -f mk/rtl.mk tb-mash`: at
1 - 2^-24 the first ratios are 24, 23, 25, then pairs at cycles 5,794, 8,193, 10,034, 11,586 (each
one later than the unpipelined MASH's). `signoff sim signoff/lavssc.toml logic --out
/tmp/flow/logic2` at 260f200 (this RTL): failures = 0, cal_fail_flagged 1, reset_x_outputs 0,
misses 1 (the listed one). The flow bench at 95892a6: setup +0.1191 ns at the slow corner, hold
0.0778 ns at the fast one, 0 router violations (failure note "flow: setup misses at the slow
corner in mash11 and band_cal's decision", the repair's runs). Not run here: the loop bench,
whose ten transistor cycles run this MASH under d_cosim.
