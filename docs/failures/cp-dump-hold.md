# cp: the dump node was not held (R-6)

**What failed.** cp_dump_dev_mv = 97.5 / 73.0 / 128 mV at tt / ss / ff against 20 (pump bench,
worst at code 11; design runs of 725ab73). The dump node had 1 pF and a class-A buffer whose
output was a PMOS common source over a fixed 200 uA NMOS sink: a 0.4 ns one-sided pulse moved
dump by Icp x 0.4 ns / 1 pF, and at 240 and 290 uA the buffer could not sink the pump's current.

**Cause.** Too little capacitance for a pulse that no buffer can follow in 0.4 ns, and an output
stage that sinks only its bias current.

**Fix, first cut (design runs, not kept).** 10 pF and a class-AB output (floating class-AB control
between the two output gates, translinear replicas, 60 uA idle a device) behind the old first
stage (LVT NMOS pair, PMOS mirror). Hold 14.7 mV at tt but 23.5 mV at ff, vcp 0.4 V, code 11.
Two causes: (1) the mirror diode sat 0.2 V from the output gate (Vsd mismatch): 3.5 mV of
systematic offset at ff; (2) at vcp = 0.4 V the LVT NMOS pair needs about 0.54 V of Vgs at 10 uA,
so its tail sat at 3 mV with 0.9 uA in it: the first stage was off.

**Fix, kept.** 12 pF (two 55 um squares); the first-stage mirror drawn as one finger of the
output PMOS at about its idle current a finger; a rail-to-rail first stage: the LVT NMOS pair
(vcp from about 0.6 V) into gp and a PMOS pair into gn, each with a mirror drawn as one finger of
its output device. An LVT PMOS pair was tried first: at vcp = 0.4 V its drains sat 0.08-0.1 V
below its sources (triode) and the offset was 12 mV at ss; the regular-Vt PMOS pair (Vsg about
1.0 V at tt) leaves it 0.3-0.7 V. Offset at rest under 0.8 mV at every corner and level; the
buffer draws about 150 uA against the old 220 uA (pump idle power 0.70 mW against 0.90 at tt).

**Figures.** cp_dump_dev_mv 9.85 / 8.04 / 14.8 mV at tt / ss / ff, worst at code 11 (tt and ss:
signoff sim pump at commit 85ffacb; ff: benches/dev.sh ff, bench pump, at 85ffacb). cal_vcp_offset_mv 0.64, cal_rout_ohm 28.4
at tt (benches/dev.sh tt, part cal, commit 85ffacb).
