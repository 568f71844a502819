# cml23: modin read too early, p0 took effect one period late

**What failed.** The first cut of cml23 (a F register on the rising edge and a swallow register X
on the falling edge, X' = NOR(F, X) AND modin AND p) read modin at the falling clock edge 1.5
input periods after F rose. With p changed 4.0 ns after each rising edge of div and moduli
alternating 16/31/17/30, four of eight periods came out wrong (16 for 17, 31 for 30): cell 0's
swallow landed in the following output period. Static moduli and the MASH sequence with p
changed 0.1 or 1.0 ns after div still counted right, which hid it.

**Run.** benches/parts/div.py window deck (div_window_4.0ns) at tt_025C_1v80, fin 2.6 GHz, tank
common mode 1.15 V, 0.5 V peak (scratch run /work/dev/div/run_tt, before the VCO part existed).

**Cause.** The loop F -> cml2cmos -> tspc23 (modout) -> NAND -> X master took about 650 ps at tt
(cml2cmos alone 265 ps), more than 1.5 input periods (577 ps at 2.6 GHz). modin then arrived after
the falling edge meant to read it, and the next read came two input periods later, in the next
output period.

**Fix.** cml23 became the classic 2/3 prescaler: F' = NOT F AND NOT (modin AND p AND D), D' = F,
both on the rising edge; the read of modin moved to the rising edge two input periods after F
rises, and modin and p enter the CML latch as CMOS switches (no gate in the G = 0 path). The loop
may now take up to 2 input periods less set-up (about 650 ps at 2.8 GHz); an event model of the
chain (scratch) shows correct counts up to 1.9 input periods of loop delay.
