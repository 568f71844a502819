# pfd: reset ended before the masters were cleared

**What failed.** With a strong master NAND and NOR output stage, each up/dn pulse was followed by
a second one; the PFD oscillated after every coincident edge and drew 1.4 mW instead of 0.2 mW.

**Cause.** The reset r clears q at once through the slave's NOR, so AND(up, dn) falls and r ends
about three gate delays after it starts; clearing the master takes rb (one inverter), the master
NAND, and the slave's pass gate, about as long. r ended first, the master still held 1, and the
slave set q again.

**Fix.** r = NAND3(rna, rna delayed by four inverters, ens): r rises as soon as both flops are set
but falls only about 100 ps after AND(up, dn) has fallen, so the reset outlasts the masters'
clearing. The stretch is outside the assertion path, so the up/dn overlap does not grow.

**Run.** Scratch deck /work/dev/bias/p1/p1.sp at tt_025C_1v80 (waveforms from
/work/dev/bias/p1/w.sp).
