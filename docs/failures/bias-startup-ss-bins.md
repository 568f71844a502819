# bias: start-up pull-up outside the kit's model bins at ss

**What failed.** The start-up's weak pull-up, a pfet W = 0.42 L = 20, stopped the ss deck:
"Fatal: Pclm = -0.00102 is not positive".

**Cause.** At L = 20 um and minimum width the ss parameter set extrapolates to a negative
channel-length-modulation coefficient; tt and ff run.

**Fix.** L = 10 um (about 1 uA at 1.8 V, still weak against the 2/1 NMOS that turns it off);
checked to load at tt, ss and ff.

**Run.** Scratch deck /work/dev/bias/s1/b1_ss_125C_1v71.sp at ss_125C_1v71.
