# Logic: what the parts still to come must keep

The logic of lavssc (sequencer, band search, lock detector, registers, spread profile, trim) comes
with the specification's next step; the plan in the architecture document, section "Logic",
describes it. The rules below come from the second review of the plan and from this step's
simulations, and bind those parts when they are written. Each part is on the pending list.

- band_cal: keep every count made during the search and choose the band whose count is nearest
  2.394 GHz among all of them, not only among the last pair; the fourth count stays, for code 0.
- ssc_tri and seq: with spread off, hold the ratio at exactly 24 (integer 24, fraction 0, the
  MASH's accumulators cleared); run the MASH at 23 + frac only while spreading. At 1 - 2^-24 the
  MASH puts a 23, 25 pair into the loop from cycle 5,793 on (Icarus run of rtl/mash11.sv).
- dcc_trim: the corrector's chop swaps only the integrator's input and output (circuits/dcc.spice);
  the comparator is not chopped. Invert the chop = 1 reading and decide from both: they agree on the
  sign of the integrator's offset whenever it exceeds the comparator's. A disagreement means the
  offset is within the comparator's own (about 0.27 % of duty fixed in the cell) and ends the step.
- Any logic that runs inside the transistor loop deck goes into the same Icarus .vvp as the MASH,
  or runs under Verilator: ngspice holds one Icarus simulation a process.
