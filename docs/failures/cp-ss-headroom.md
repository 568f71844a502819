# cp: up current fell at vcp = 1.3 V at ss

**What failed.** cp_mismatch_pct = 2.08 at ss_125C_1v71 (limit 2 %): at vcp = 1.30 V the up
current fell to 147.8 uA against 150.9 uA down; at tt and ff the worst was 0.35 %.

**Cause.** At 1.71 V the source leg had 0.41 V between vdd and vcp for the mirror unit, the
cascode and the switch. The wide-swing bias left the mirror unit 0.22 V of Vsd, more than it
needs, and the L = 1 cascode (10 uA in 10 squares) then had under 0.1 V and left saturation.

**Fix.** vpc diode widened from 1.3 to 2.2 um (mirror Vsd about 0.15 V) and the PMOS cascodes
shortened to L = 0.5 (half the Vdsat). DC sweep at ss with 16 uA into ib: worst mismatch 1.2 %
(was 2.1 %). Bench after the fix (deck bias_pump): cp_mismatch_pct 1.17 at ss_125C_1v71,
0.33 at tt_025C_1v80, 0.28 at ff_n40C_1v89.

**Run.** benches/parts/bias.py deck bias_pump (/work/dev/bias/run_ss/bias_pump/bias_pump.sp) at
ss_125C_1v71; the fix checked with the scratch DC sweep /work/dev/bias/c1/c3.sp at ss, tt, ff.
