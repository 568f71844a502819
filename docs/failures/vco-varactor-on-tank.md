# vco: varactor gates tied to the tank put all the tuning below vctrl = 0.9 V

**What failed.** First cut: accumulation varactors with gate on outp/outn and n-well on vctrl.
Band 0 tuned 2.519-2.693 GHz, but 0.6-0.7 V gave 524 MHz/V and 1.0-1.3 V under 20 MHz/V; the
Kvco plan (100 MHz/V within +/-25 % wherever the loop can lock) was missed by a factor of five
at both ends.

**Run.** Scratch sweep /work/dev/vco/sweep.py on the first circuits/vco.spice (150 units a side
of W 2 / L 0.25), bands 0 and 7, tt_025C_1v80.

**Cause.** The gate sits at the tank's DC level, the pair's Vgs (0.85 V then), so
V(gate) - V(well) = 0.85 V - vctrl crosses the model's C-V step (about 0.1-0.5 V, vt1 0.33 V)
at vctrl 0.4-0.75 V; the tank's swing widens the step only to about 0.4 V.

**Fix.** Four groups, each AC-coupled through 0.8 pF of MIM with its gates held through 10 k at
0.62 / 0.95 / 1.28 / 1.61 V (at vdd 1.8 V) from a resistor ladder on vdd, so that four steps
0.33 V apart overlap over 0.4-1.3 V. Kvco over all bands and segments went to 77-133 MHz/V at tt
(benches/parts/vco.py, /work/dev/vco/run3_tt), 87-118 MHz/V inside 2.34-2.46 GHz.
A slip on the way: the group-d gate node was first named "gnd", which ngspice takes as ground;
the ladder read 0.53-1.38 V instead of 0.62-1.61 V until the nodes were renamed gp_x / gn_x.
