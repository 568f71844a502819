# noise: the coil's loss read as a low-frequency source of the VCO's phase noise

**What failed.** The first form of the noise budget's low-frequency term took each held node of
the frozen-bias deck on its own: for every source and node, the noise current beyond its white
floor, folded by that node's mean ISF from the kicks, the nodes' parts added as powers. The coil
came out at -117.2 dBc/Hz at 1 MHz at tt (design run of the noise part alone, benches/dev.sh tt
with the tt parameter table of tests/cases, before commit 20a914e), 14 dB above what its own loss
gives by Leeson's form (about -131 dBc/Hz for Q 11, 0.9 V of differential swing and 2.2 pF).

**Cause.** Far below f0 each coil half is a short between a tank node and the centre tap: its
thermal noise drives a large short-circuit current (4kT / R) in at outp and out at ct. That
current only circulates through the coil; it changes no bias of the pair. Taken node by node, the
two currents did not cancel, and each was folded into phase.

**Fix.** Below f0 a slow current into any of the three nodes is a change of the pair's current, so
the low-frequency term now takes the whole current into outp, outn and ct together (one .noise
output, so a circulating current cancels) and folds it with one sensitivity, the pushing
(2 pi df/dI), measured as the settled change of frequency after a 90 uA step into the tail node
at the end of the ISF transient (model/noise_budget.py, equation 2). The kicks' mean ISF agreed
with it at every node (0.053 / 0.055 / 0.055 rad/pC on outp / outn / ct against 0.046 from the
step at tt), as a node shorted at low frequency must. The coil now reads -126.8 dBc/Hz at 1 MHz
(the loads and the capacitors' loss besides the coil's own make up the rest of Leeson's figure).
