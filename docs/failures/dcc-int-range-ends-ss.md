# dcc: the corrector's integrator at its range's ends at ss

**What failed.** With the output buffer feeding it 27 % and 72 % at ss (failure note "dcc: the
output buffer multiplies the input's duty error and leaves the corrector out of range"), the
corrector of two adjust stages could not reach 50 %: in a scratch deck (the corrector alone, an
ideal 28 % pulse at 2.4 GHz, ss_125C_1v71) vc slewed to 1.60 V and out stayed at 43.0 %. The
stages raise the duty (vc up, their NMOS stacks stronger) far less than they lower it: 72 % in
settled at vc 0.59 V.

**Attempts** (duty bench, `signoff sim dccbench/lavssc-dcc.toml dcc --corner CORNER --at
duty_in=45,55 --samples 0`, on the working tree between 98fb98c and ae1b68a; least vds - vdsat of
the integrator from the search's start, against 50 mV, R-8):
1. Four adjust stages (a second inverter-stage-inverter-stage pair), NMOS stacks 2.2 um, mirror
   loads 2.5 / 0.5 um: ss 45 % in settled at vc 1.47 V with Xm4 at -115.7 mV and clk_outb 51.31 %;
   ss 55 % 50.99 % at 73.8 mV.
2. NMOS stacks 3.5 um and mirror loads 8 / 0.5 um (lower vdsat): ss 45 % at vc 1.19 V, 70.4 mV (the tail Xmt),
   50.87 %; ss 55 % at vc 0.43 V, where the pair Xm1 / Xm2 drops to -16.2 mV, and 51.03 %. Kept
   (commit ae1b68a); tt 112.6 / 114.0 mV and ff 141.9 / 143.3 mV.
3. Stacks PMOS 8 and NMOS 4.5 um with 2.4 pF: ss 55 % railed vc at 0.34 V (no output edge), ss
   45 % went to vc 1.31 V: stronger stacks slowed the stages and gave less range, not more.
4. Pair 1 / 1.5 um (a larger Vgs, to lower the tail node) with a 32 / 1 um tail and 1.2 pF: ss
   55 % -22.4 mV, ss 45 % 15.4 mV, tt down to 70.4 mV.

**Cause.** At ss the range needed (vc 0.43 to 1.19 V) meets both ends of the integrator's stack:
at the top the output PMOS's vds (vdd - vc), at the bottom the pair's drain (vc) over a tail node
near 0.3 V. The buffer's gain at ss (about 4.5) sets the range.

**Open.** With the finals at P 15.4 um (commit c03c607, for the outputs' common error: failure
note "dcc: weak output drivers and a split that bent the duty") the ss 55 % run reads 50.61 %,
met, and its pair sits 6.6 mV into triode at vc 0.43-0.45 V (dcc_int_margin_mv -6.6; 63.8 mV at
45 %); the blocks bench's margin row at ss, from ideal 45 / 55 % pulses and the buffer at the
mid-band swing, reads 65.8 mV (benches/dev.sh ss, parts vco buf margin, at b96c8fd). The fix
belongs to the buffer (a smaller duty error gain at ss) more than to the integrator.

**Mended (issue 22, R-18).** With the output buffer that keeps the duty the corrector gets 49.8-51.8 %
from a 45 / 55 % tank at ss and settles at vc 0.84-0.86 V (duty bench, `signoff sim
signoff/lavssc.toml dcc --corner ss_125C_1v71 --at duty_in=45,55`, at b773528, the integrator at
3.6 pF); the integrator's least margin over the search is 64.7 mV at ss (the tail, Xmt; 100.0 mV
at tt over ten samples, 140.2 mV at ff), and the margin part puts vc at 40.1 % of the integrator's
output range at ss (margin_dcc_vc_place; scratch runs of the margin part with the vco figures given,
bench run-time record, section "Output buffer and duty bench, issue 22 items 1 and 2").
