# div: the first Norton tank had a lossless common mode and swung the tank nodes below ground

**What failed.** The first cut of the divider part's tank (issue 7, item 3; R-7) put Rp across
the pair and the coil as two uncoupled 1 nH halves to a centre tap held at the tank's common
mode. Asked for 0.269 V a side at 2.688 GHz, the tank nodes swung 1.18 V a side, from -0.48 to
1.87 V, the common mode wandering by hundreds of mV and 17 mA through the centre-tap source;
no rising edge of div came in the phase deck.

**Run.** benches/parts/div.py with a stand-in prev["vco"] (the brief's last-session swing 0.269 V
and Rp 231 ohm at tt, vco_cm_v 0.7085 V of a VCO mid-band deck), tt_025C_1v80, uncommitted on
8ca643d; the tank alone (no loads) in a scratch deck gave 0.263 V, as designed.

**Cause.** Rp was differential only: nothing damped the common mode, a resonance of the halves'
0.5 nH with the 120 fF or so of each node (about 14 GHz), which cml23's clock kick at twice the
input frequency excited; with trap at 50 steps of the input cycle it grew until the junctions
to substrate clamped it. The real tank's common mode is held by the pair's own 1/gm.

**Fix.** Rp in two halves to the centre tap (the common mode sees Rp / 4, 50-70 ohm) and the
coil's halves coupled at k = 0.5 as circuits/coil.spice draws them (0.17 nH common mode). The
same deck then reached 0.267 V a side (0.7 % under the asked swing), and commit 8c07838 has it.
