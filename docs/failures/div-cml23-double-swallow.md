# cml23: a second swallow above 2.9 GHz at ss (N came out N + 1)

**What failed.** With moduli 17 and 31 held, mmd counted 18 and 32 at 3.24 GHz and 21 and 32 at
2.97 GHz at ss (the tank's 0.76 V common mode and 0.22 V peak), while every modulus was right
at 1.05 x the VCO's top (2.70 GHz).

**Run.** Scratch /work/dev/div/trysweep.py (the bench's own static plan and deck) at
ss_125C_1v71, decks run_ss/s_2.970 and s_3.240; modin and mpb were read from s_2.970 (dbg.sp).

**Cause.** cml23 swallows at an edge that finds F just fallen and modin AND p high. modin fell
1.48 input periods after F's next rise and the NAND's 1 um PMOS brought mpb back up only 1.81
input periods after it; the next edge that finds F just fallen comes two input periods after
that rise (less the CML delay, about 1.8 periods after the F crossing), so it still saw mp
high, or neither side of the master strong, and swallowed again.

**Fix.** The NAND's PMOS went to 3 um and tspc23's M stage-3 PMOS to 3 um, its modout inverter to
2/3 um, so modin's fall and mpb's rise come back well before that edge. The same decks then
count 17 and 31 right at 2.97, 3.24, 3.51 and 3.80 GHz at ss.
