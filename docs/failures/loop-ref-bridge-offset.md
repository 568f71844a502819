# loop: the twins' PFD saw ref 1.4 ps late

**What failed.** With all three twins, the settled loop at tt held the phase error near +9 ps
while the pump's charge per cycle, 1.40 fC, matched only 7.4 ps of error at 190 uA: the PFD twin
saw a smaller error than the edges in the waveform showed.

**Cause.** ref was a PULSE with 20 ps ramps. ngspice puts time points on the ramp's corners, not
on its vdd/2 crossing, and an adc_bridge switches at the first time point past its threshold:
the points around one edge fell at 0 and +5.7 ps about a crossing at +4.3 ps, so ref reached the
PFD twin's flip-flop about 1.4 ps late, the same at every edge. div, made by the MMD twin through
a 1 ps RC, is stepped finely at its edge and was seen within 0.8 ps.

**Fix.** ref is now a repeating PWL with a corner at vdd/2 (benches/parts/loop.py, Vref), so a
time point falls on every crossing. A scratch bench of the PFD and pump twin with 10 ps between
two such edges gave 1.98 fC per cycle against 1.90 fC ideal (0.4 ps), and the settled loop's
charge then matched its error to 0.05 ps (8.15 ps, 1.54 fC).

**Run.** /work/dev/loop/scr/run_tt_stub (all twins, ideal bias and output stubs, tt), and
/work/dev/loop/t1/pc2.sp (the twin alone, tt).
