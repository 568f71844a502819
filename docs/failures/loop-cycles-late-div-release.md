# loop: the PFD's release saw a late div edge and pumped 970 fC down

**What failed.** With the first MASH cycle at 0.4605 (failure note "loop: the ten cycles at
fraction 0.94 never divided by 22"), the scratch run of the ten cycles at tt_025C_1v80 gave cycle 1
a pump charge of -970 fC (a dn pulse of about 9.6 ns): vctrl stepped down, the phase error then
climbed by about 60 ps a cycle, and only 6 of 10 signs about the mean were right.

**Cause.** The PFD releases its flops on the ref edge after en rises (DR-3), then acts on the next
edge of either input. ref was aligned to the first div edge after 50 ns; the period before that
edge was a 23, so the div edge before it came 0.39 ns after the releasing ref edge, and the PFD
took it as div leading by most of a reference period.

**Fix.** benches/parts/loop.py picks the first div edge after 50 ns whose period before it spans
23.5 VCO periods or more (a 24 or a 25): the div edge before it then comes no later than the ref
edge that releases the PFD. The same scratch run then gave cycle 1 +7.2 fC at -2.6 ps, 10 of 10
signs right and a pump gain of 182 uA (Icp 187.5 uA); the settling run, always at N = 24, picks the
same edges as before.
