# loop: the p register's kit cells slowed the settling run while p never changed

**What failed.** With the MASH's p lines driven through kit cells (R-15: sky130_fd_sc_hd dfrtp_1 /
dfstp_1 flops clocked by div, each Q through a buf_1) in every loop deck, a short settling run of
the twins at tt_025C_1v80 (scratch run of benches/parts/loop.py on a synthetic VCO table, 20
reference cycles, beside one other ngspice) took 1.84 minutes: 0.092 minutes a reference cycle.
The same run without those cells, with the reference receiver added, took 1.50 minutes for 23
cycles: 0.065 a cycle. At the 500 or so cycles that settling by count needs, that is about 13
minutes more a corner.

**Cause.** The register and its buffers are about 130 kit devices, some 70 % more than the
twins' deck holds on transistors (bias, PFD, pump, the receiver and the div buffer). The settling
run has spread off: p is 8 from the MASH's reset on and never changes, so the cells carried no
edge and only cost time steps' worth of device evaluations.

**Fix.** The kit cells drive the p lines only in the decks where the MASH spreads (the ten
transistor cycles); with spread off the lines come straight from the MASH's register input, static
at 8 after the reset (benches/parts/loop.py, body). The ten cycles keep the register and its
buffers; there p reaches the MMD 0.33 to 0.52 ns after div's edge (scratch deck of the cells alone
at tt, div a 40 ps ramp).
