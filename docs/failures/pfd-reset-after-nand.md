# pfd: reset delay, attempt 1 - a charge current after the reset NAND

**What failed.** The two delay inverters replaced by a charge of a node through a PMOS held at a
fixed gate bias and a detector inverter, still after rn = NAND(qu, qd): pfd_reset_ps 341.8 /
369.1 / 281.5 at tt / ss / ff (span 1.31:1, every corner long), and with no bias (an inverter
into the charge node) 335.9 / 409.7 / 267.3.

**Cause.** Outside the delay element the overlap holds q's slow rise into the NAND, the NAND,
r's driver, q's fall through the slave's NOR and the output drivers: about 230 ps at tt, 280 at
ss and 155 at ff (1.8:1). With that much fixed path no delay element leaves room for its own
time inside 200-300 ps at ss.

**Fix.** The reset starts from the flops' slave nodes su/sd, which fall a gate before q rises,
through series PMOS switches: the NAND leaves the timing path and the start of q and of up/dn
cancel, so the overlap is the delay element and one detector. Kept in the final design.

**Run.** Scratch copies of the pump bench's PFD deck (b) (pfd with the pump as load, coincident
ref and div at 100 MHz), build/scr/p1 and p2 in /work/dev/pfd, on commit 8ca643d's circuits, at
tt_025C_1v80, ss_125C_1v71, ff_n40C_1v89.
