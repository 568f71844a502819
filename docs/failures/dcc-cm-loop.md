# dcc: the fully differential integrator lost its common mode

**What failed.** The second cut of circuits/dcc.spice integrated oa - ob on a fully differential
gm-C stage (NMOS pair, PMOS loads set by a two-pair common-mode loop referred to (oa + ob) / 2)
and drove the two duty-adjust stages with its two outputs. With a 55 % input started from
vca = vcb = 0.8 V, the outputs settled at vca 0.06 V and vcb 0.96 V: the common mode had fallen
to 0.51 V, the lower output sat at its rail, the loop ran out of range and the duty stayed at
51.99 % with oa - ob = 196 mV.

**Run.** /work/dev/dcc/run.py tt 0.55 0 500 ic (deck /work/dev/dcc/runs/tt_d55_c0_ic/dcc_test.sp
of that netlist, corner tt_025C_1v80, chop 0, trim 100000); the static check
/work/dev/dcc/proto/cmfb.sp showed why: beyond a differential output of about 0.4 V the
common-mode pairs (w=2 l=1, 5 uA a side) saturate in opposite directions, f2's current stops
depending on the common mode, and the higher output is held near 0.97 V while the lower one
falls. Long, narrow or low-threshold pairs (cmfb_a..c.sp) do not widen the range: at a 0.9 V
common mode they leave the tail no headroom.

**Cause.** A two-pair common-mode loop at a mid-rail common mode has a linear range of about
+/-0.2 V per output, less than the control swing the adjust stages need across corners.

**Fix.** The integrator is now a single-ended five-transistor OTA into one 3 pF capacitor (vc), and
both adjust stages take vc, with an inverter between them so that their shifts add; there is no
common mode to control. Chopping now swaps the OTA's two halves as a whole (input gates, and
which mirror device is the diode and which drives vc), so the mirror's offset flips with the
pair's, as DR-8 needs; the trim DAC is steered between the two halves' drains.

The scratch decks .include circuits/dcc.spice; the figures above came from the cut described
here, since replaced.
