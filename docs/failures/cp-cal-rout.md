# cp: cal-mode forcing impedance 361 ohm

**What failed.** cal_rout_ohm = 361 (limit 100, DR-3): with 50 uA pushed into vcp in cal, vcp rose
18 mV.

**Cause.** The buffer's feedback came from its own output (the dump node), so the pass gate
between dump and vcp was outside the loop; at vcp = vdd/2 both of its devices have little
overdrive (the kit's pfet |Vth| is near 0.75 V at L = 0.15).

**Fix.** In cal the buffer's - input is switched to vcp (a second pass-gate pair at the input), so
the pass gate is inside the loop; its resistance with C2 makes a pole near 100 MHz, above the
buffer's unity gain. cal_rout_ohm = 12.4 at tt.

**Run.** benches/parts/cal.py deck cal_rout (/work/dev/bias/run_tt/cal_rout/cal_rout.sp) at
tt_025C_1v80.
