# lpf: the varactors alone exceed the plan's C3

**What failed.** The plan (architecture, lpf row; DR-4) puts 1.0 pF on vctrl, counting the
varactors' load, with R3 = 6 k: a third pole at 27 MHz. The VCO's first cut loads vctrl with
1.49 pF at tt, 1.20 pF at ss and 1.77 pF at ff (vco_cvar_ff, blocks bench VCO part at vctrl =
vdd/2, runs /work/dev/vco/run3_tt, run3_ss and run2_ff of the VCO's development). With no MIM at
all, C3 is already 1.5 pF, and R3 = 6 k would put the pole at 18 MHz, taking about a degree more
phase at the 1 MHz crossover than the plan's margin budget assumed.

**Cause.** The varactors sit in four AC-coupled groups whose gates are fed from vctrl through
10 k resistors: at loop frequencies vctrl sees their whole capacitance, not a share of it.

**Fix.** C3 is drawn as no MIM (the varactors are C3), and R3 is scaled to 4.0 k so that R3 x C3
stays at the plan's 6 ns (27 MHz at 1.5 pF; 22 to 33 MHz over the corners' 1.2 to 1.8 pF). The
bandwidth and phase-margin rows, which come with the model, must use the measured load.

**Superseded (review of the first landing, R-5).** The fix above left vctrl with no linear
capacitance: the third pole moved with vctrl, and the tank's common-mode ripple reached vctrl
through the varactors with nothing linear to hold it. lpf.spice first drew a MIM C3 of 1.8 pF (as
large as the varactors' largest load, 1.77 pF at ff) at the VCO's control pin, with R3 at 1.8 k
(6 ns with C3 and the varactors' 1.5 pF at tt). Because C3 also loads vcp below R3's pole, C2 falls
from 3.5 to 2.0 pF so that R1's pole stays where DR-4 put it: by the filter's equations (Icp 190
uA, N 24, the PFD's half-period delay) the phase margin is 64 deg at Kvco 100 MHz/V and 61 deg at
125, where C2 = 3.5 pF with the MIM C3 would give 60 and 57 deg. The model's rows, which come with
the logic and model issue, judge it at every corner from the measured load.
The VCO bench then measured the load over the pump's whole range (failure note "lpf: the
varactors' load on vctrl spans 3 to 1 over the pump's range"): up to 2.36 pF at 0.4 V, so C3 is
now 2.4 pF with R3 1.5 k and C2 1.5 pF.
