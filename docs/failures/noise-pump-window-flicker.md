# noise: the pump's flicker taken at the reset window's duty instead of its square

**What failed.** The first budget took the locked pump's noise as d S_on + (1 - d) S_off, d the
share of each reference cycle that up and dn are both on (t_rst f_ref, 0.022 at tt): the pump's
part of rj read 0.556 ps of 0.706 at tt (design run of the noise part alone, before commit
20a914e), -108.8 dBc/Hz at 1 MHz at the output.

**Cause.** A window d of each cycle passes white noise as d S (the mean of its square), but noise
slower than a cycle (the mirrors' flicker, the bias's filtered cascode nodes) is nearly constant
over the window: its charge each cycle is d T times the current, and its density d^2 S.

**Fix.** S_cp = d W + d^2 (S - W) for each state, W the state's white floor (the top of its sweep,
100 MHz): model/noise_budget.py, pump_density and equation 5. The pump then read 0.176 ps of rj
and -117.8 dBc/Hz at 1 MHz at the output (the same design run's files).
