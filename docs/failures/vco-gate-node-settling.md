# vco: the AC-coupled varactor gates drifted for a microsecond after start-up

**What failed.** With 200 k gate resistors and a 360 k bias ladder decoupled by 1 pF a tap, the
gate nodes' DC fell by 0.07 V when the oscillation started (the varactors' C-V rectifies the
swing, and the coupling MIM holds the charge) and came back with time constants of 0.2-1 us: the
frequency drifted by 3-5 MHz after the first 30 ns, so short transients misread the tuning curve.

**Run.** /work/dev/vco/settle.sp and /work/dev/vco/steps2.sp (band 4, tt_025C_1v80): gate node
0.853 V at 20-30 ns, 0.894 V at 250-300 ns against a tap of 0.95 V; f 2.3743 -> 2.3707 GHz.

**Cause.** Rb x (Cc + Cvar) = 0.2 us and the tap's 60-80 k with 3 pF = 0.2 us, in a chain.

**Fix.** Gate resistors 10 k (loads the tank by about 4 % of its Q) and a 24 k ladder (75 uA) with
no tap capacitors: time constants 10-20 ns. The bench steps vctrl through its ten levels in one
transient per band, 80 ns a level, and reads 60 periods at the end of each hold; in
/work/dev/vco/steps.sp the residual drift over the last 30 ns of a hold is under 0.5 MHz. The same
drift, if not removed, made the first varactor-load figure read 3.06 pF instead of about 1.45 pF
(baseline window too early); the load deck now steps vctrl at 300 ns and takes the baseline over
the 100 ns just before.
