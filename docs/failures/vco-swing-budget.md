# vco: the tank swung 0.169 V a side at ss

**What failed.** With the 3 mA tail the tank's smallest single-ended peak (vco_swing_min_v, every
band at vctrl 0.4 and 1.3 V, the real loads on the tank) was 0.169 V at ss_125C_1v71 (band 7,
vctrl 0.4 V), 0.262 V at tt and 0.330 V at ff (CI run 8, clean clone of 0356fd8; the README's
block figures). cml23 was designed for 0.2 V a side and up: held at divide by 3 on its schematic at
ss, 2.2 GHz, it gave periods of 1.97 / 3.00 / 3.04 input periods at 0.169 V and all 3.00 at
0.20 V, and the output buffer gave runts at ss at the same swing (design review "Review of the
landings after the third", R-16). The architecture set no swing budget between the VCO and its
loads, so no row caught it.

**Cause.** The tail was sized for start-up and power, not for a swing at the worst corner. At ss
in band 7 the tank's Rp is 192 ohm differential with its loads (the coil alone about 264 ohm at
Q 10), and 3 mA into it gave 0.169 V. The review's estimate took the swing in proportion to the
current (4.6 mA for 0.25 V); the runs below show it growing faster than that at the same Rp
(1.78 times the swing for 1.47 times the current from 3.0 to 4.4 mA), which says that at 3 mA the
pair did not switch the whole tail from side to side.

**Runs.** The VCO part's band deck (vco.band_deck with its swing lines, the tail's multiplier
changed in a copy of the netlist; scratch script in the run folders, not kept), at commit
b3d5aaf, ss band 7 and ff band 0, single-ended peak at vctrl 0.4 / 1.3 V:

| tail | ss band 7 | ff band 0 | pair vds - vdsat, ff | tail vds - vdsat, ss |
|---|---|---|---|---|
| 3.0 mA (m 300) | 0.169 / 0.193 V | 0.381 / 0.404 V | +113 / +74 mV | 706 mV |
| 4.2 mA (m 420) | 0.283 / 0.310 V | | | 697 mV |
| 4.4 mA (m 440) | 0.300 / 0.328 V | 0.539 / 0.556 V | -89 / -110 mV | 695 mV |
| 5.0 mA (m 500) | 0.350 / 0.380 V | 0.586 / 0.601 V | -128 / -146 mV | 690 mV |
| 5.5 mA (m 550) | 0.390 / 0.421 V | 0.620 / 0.635 V | -153 / -168 mV | 685 mV |

Rp at ss band 7 stayed 192-193 ohm at every current; at tt, 4.4 mA gave 0.407 V at band 7,
vctrl 0.4 V.

**Fix.** The tail mirrors ib x 220 (m 440 of the diode's unit), 4.4 mA: the smallest swing at ss
comes to 0.30 V, so that 0.67 of it, where the divider and the output buffer must work, is the
0.20 V at which cml23 divides right at ss. The coil's inductance (Rp rises with L at the same Q,
at no cost in power) was the other lever; it was not taken because the eight bands and the six
varactor groups, placed by a search over the three corners (failure note "vco: Kvco fell at the
ends of vctrl at ff and ss"), would have to be re-planned for the smaller capacitance, while the
current's cost, 1.4 mA x 1.8 V = 2.5 mW at tt, leaves the loop's power within its 24 mW (14.83 mW
in CI run 17). More current buys little: at ff the pair already runs about 0.1 V into triode at
its drain's trough at 4.4 mA, and from 4.4 to 5 mA the ff swing grows 9 % for 14 % of current.
The tail keeps 0.69 V or more of vds - vdsat at ss. A project row, vco_swing_min (0.25 V or more
at every corner), now judges the budget.

**Result.** `signoff sim signoff/lavssc.toml blocks --corner CORNER` at commit 27ea099 (the VCO as
at 156ef9e), every row of the blocks bench met at ss and tt (ff below):

| figure | tt_025C_1v80 | ss_125C_1v71 | CI run 17 (3 mA), tt / ss |
|---|---|---|---|
| smallest swing, V a side (band 7, vctrl 0.4 V) | 0.4067 | 0.300 | 0.262 / 0.169 |
| Rp there, ohm / common mode there, V | 227.8 / 0.710 | 192.0 / 0.781 | |
| largest swing, V a side (band 0, vctrl 1.3 V) | 0.5105 | 0.4465 | |
| pair / tail vds - vdsat there, mV | -89.8 / 903.8 | -33.5 / 744.6 | |
| fmin / fmax, GHz | 2.268 / 2.569 | 2.253 / 2.589 | 2.259 / 2.555, 2.248 / 2.575 |
| band overlap, % | 192.1 | 147.9 | 193.2 / 150.6 |
| kvco_lock, MHz/V | 87.5-111.1 | 86.0-109.9 | 89.6-114.4, 86.2-112.7 |
| VCO power, mW (vco_power_mw) | 8.209 | 7.693 | |
| vco_pn_1m_dbc / rj_ps | -115.3 / 0.3932 | -115.0 / 0.4222 | -114.3 / 0.4068, -113.8 / 0.4337 |
| margin_c2c_in, mV | 63.3 | 85.0 | 68.2 / 85.9 |

At ff_n40C_1v89 (blocks bench at 27ea099, every row met; the VCO part alone at 156ef9e had
stopped at its varactor-load check, failure note "vco: the varactor-load check refused the ff
mid-band deck after the tail grew"): smallest swing 0.491 V (band 7, vctrl 0.4 V), Rp 262 ohm, common mode 0.651 V;
largest 0.556 V (band 0, 1.3 V), pair -118 mV, tail 1043 mV; fmin / fmax 2.272 / 2.532 GHz, overlap
238.9 %, kvco_lock 86.4-108.9 MHz/V, VCO power 8.751 mW, margin_c2c_in 71.8 mV (75.9 in CI run
17), vco_pn_1m_dbc -123.5 and rj_ps 0.2562 (-114.0 and 0.3915 in CI run 17: a 9.5 dB move at ff
against about 1 dB at tt and ss, printed as it came and not yet explained). The loop's power, estimated: 14.83 mW in CI run 17 plus the
tail's 1.4 mA x 1.8 V = 2.5 mW, about 17.4 mW at tt against 24 (the loop bench not run).
