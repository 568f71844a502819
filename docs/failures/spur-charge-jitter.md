# spur: a cycle's charge jittered at ngspice's default tolerance

**What failed.** The first lock deck of the spur bench (pump on its real paths into the filter and
the varactor load, offset 0, 20 cycles, tt, options of the pump bench's linearity decks: trap,
chgtol 1e-16, steps up to 20 ps) gave charges per cycle that jumped by up to 0.2 fC from one
cycle to the next (-0.95, -1.14, -0.92, -1.16, -1.22, -1.02 fC over cycles 12-17), and vctrl's
fundamental jumped with them (33.9 to 46.8 uV): in lock, where the fundamental is some 2.5 nA of
pump current against 200 nA for each fC of excess charge, that noise alone is larger than the
answer.

**Cause.** The Newton tolerance: reltol 1e-3 lets each time point's node voltages settle to about
a millivolt on 0.9 V, and the charge integrated through the pump's probe carries it from step to
step.

**Fix.** reltol 1e-4 in the lock deck: the charges then move smoothly (-0.845, -0.875, -0.902,
... -1.012 fC over cycles 2-9, the paths' slow start-up drift), and a run at a 5 ps largest step
agreed with it within 2 % (design runs at 3861947, tt, 12 cycles each: 53 s at reltol 1e-4, 67 s
at the 5 ps step, against 54 s for 20 cycles at the default). The deck costs about 1.6 times as
much a cycle.
