# lpf: the varactors' load on vctrl spans 3 to 1 over the pump's range, and passes C3 at 0.4 V

**What moved.** The plan's lpf row (R-5) sizes the MIM C3 at vctrl "at least the varactors' own
load on vctrl (1.2-1.8 pF measured)", with R3 x (C3 + varactors) about 6 ns; that load was
measured at vctrl = vdd/2 only. The VCO bench now prints it at 0.4 V, vdd/2 and 1.3 V
(vco_cvar_0v4_ff, vco_cvar_mid_ff, vco_cvar_1v3_ff; the same middle-band deck and 20 mV step):

| corner | 0.4 V | vdd/2 | 1.3 V |
|---|---|---|---|
| tt_025C_1v80 | 2037 fF | 1493 fF | 1039 fF |
| ss_125C_1v71 | 1631 fF | 1199 fF | 770 fF |
| ff_n40C_1v89 | 2364 fF | 1769 fF | 1358 fF |

With C3 = 1.8 pF and R3 = 1.8 k (circuits/lpf.spice of 631795d), R3 x (C3 + varactors) runs from
4.6 ns (ss, 1.3 V) to 7.5 ns (ff, 0.4 V), and the varactors pass C3 at 0.4 V at tt and ff.

**Run.** Design runs of the blocks bench at commit 6a3518d (docs/runtimes.md, "design runs of the
repaired cells").

**Cause.** Accumulation varactors: their capacitance falls as vctrl rises, and vctrl sees all of
it below a few MHz (lpf-c3-varactor-load.md).

**What would fix it.** Nothing in the limits moves (this is a budget of the plan, not a row); the
model and the bandwidth and phase-margin rows must take the third pole at the lock point's vctrl,
not at vdd/2, or C3 must grow to about 2.4 pF for the budget's "at least the varactors' load" to
hold over the whole range (R3 then about 1.5 k for 6 ns at vdd/2 at tt). Not redesigned in this step.

**Fixed.** circuits/lpf.spice now draws C3 = 2.4 pF (one 34.5 um square), as large as the largest
load in the table (2.36 pF at ff and 0.4 V), with R3 = 1.5 k (5.9 ns with 1.5 pF of varactor at
vdd/2 at tt; 4.8 to 7.2 ns over the whole table) and C2 = 1.5 pF (R1's pole kept where DR-4 put
it: 64 deg at Kvco 100 MHz/V by the filter's equations, lpf.spice's header).
