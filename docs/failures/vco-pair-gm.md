# vco: a 24 um cross-coupled pair barely started the tank

**What failed.** With the AC-coupled varactors and MOS capacitors in place, the oscillation grew
with a time constant of about 10 ns and settled at 0.36 V differential peak; a frequency read at
30 ns was the small-signal one, 2 MHz off the settled value.

**Run.** /work/dev/vco/settle.sp (band 4, vctrl 0.9 V, 1.2 us) at tt_025C_1v80; tank impedance
from /work/dev/vco/q_full.sp (pair removed, ct held at its DC): 303 ohm differential at 2.53 GHz,
tank Q 9.5.

**Cause.** The pair ran in strong inversion: W 24 / L 0.15 at 1.5 mA with Vgs 0.94 V gives
gm about 7 mS, while the tank needs 2 / 303 ohm = 6.6 mS; the sizing had assumed gm/Id near 15.

**Fix.** W 80 um (40 fingers of 2 um): amplitude 0.62 V differential peak within 20 ns. The tank's
common mode fell from 0.94 to about 0.71 V with the larger pair (Vgs lower), which the divider and
the output buffer see.
