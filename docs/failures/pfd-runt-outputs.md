# pfd: runt up/dn pulses into the pump's load

**What failed.** The first cut (minimum gates, 2x output inverters into 50 fF) made up pulses that
peaked at 1.35-1.5 V when ref and div coincided, and the output pulse was much shorter than the
flop's (78 ps at ff against 185 ps inside).

**Cause.** The slave's NOR (two series PMOS of 2.6 um) raised q in about 250 ps under its load
(the reset NAND, the feedback inverter, the output pass gate and a 10 fF wire), and the output
inverters, driven slowly, clipped the short pulse.

**Fix.** NOR with 6 um series PMOS; a 2x pre-driver and a 4x output inverter on each of up, upb,
dn, dnb; master NAND and reset NAND at 4x. The output pulse now equals the flop's to within
10 ps at all corners.

**Run.** Scratch deck /work/dev/bias/p1/p1.sp at tt_025C_1v80 and ff_n40C_1v89.
