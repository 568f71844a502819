# cml23: divide-by-3 erratic at ss with the tank's 0.22 V swing

**What failed.** The first AC-coupled cml23 (360 uA latch tails, 6 um clock pairs, 200 fF
coupling) divided by 2 correctly but, asked to divide by 3 (p = modin = 1), produced periods of
1.7 to 7 input periods at ss with the tank's 0.22 V peak at 2.7 GHz (and 2.34 on average at
3.2 GHz).

**Run.** Scratch deck /work/dev/div/c23/c23_ss_2.7_1_0.76_0.22.sp (and dbg.sp, 120 input periods):
cml23 alone at ss_125C_1v71, 2.7 GHz, 0.76 V common mode, 0.22 V peak.

**Cause.** About 0.19 V a side reached the gates, 0.37 V differential: too little to steer 360 uA
fully through 6 um pairs (overdrive near 0.25 V at 125 C). With the sample and hold halves both
half on, the master's three-high series path (D, modin, p) that makes the swallow could not win
clearly against the G = 1 side.

**Fix.** Lower current per latch and wider clock pairs, so the small clock steers fully: 260 uA
tails (13 units), 8 um clock pairs (overdrive near 0.15 V), 250 fF coupling, 1.3 k loads (0.34 V
swing); the series path widened to 8 um and D's complement device in the G = 1 side narrowed to
3 um. The same deck then divides by 3 on every period at 2.7 and 3.2 GHz (also at 0.18 V peak
over 150 input periods), and cml23 draws 1.03 mA instead of 1.4.
