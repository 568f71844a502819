# noise: the VCO's phase noise at 1 MHz misses the -115 dBc/Hz stretch row

**What failed.** vco_pn_1m_dbc (stretch row, the worst corner judged): -113.8 dBc/Hz at
ss_125C_1v71 and -114.3 at tt_025C_1v80 against -115 and the architecture's budget of -120 at
Q = 10 (design runs of the blocks bench's parts `vco cal model noise` through benches/dev.sh at
commit 3e8201c; ff in the bench run-time record, "Design runs of the noise budget").

**Cause.** No single source: at 1 MHz, ss / tt,
- the pair's flicker, folded by the pushing (6.1 / 7.4 MHz/mA): -116.7 / -117.7 dBc/Hz;
- the tail's RC filter (120 k and its diode, corner about 160 kHz) the same way: -121.7 / -118.7;
- the varactor gates' bias (the 10 k resistors and the ladder) as frequency modulation through
  the gates' share of Kvco (92-94 MHz/V): -121.5 / -123.3;
- the coil's loss and the tank's other losses (white, through the ISF): -122.5 / -126.8.
The tank's own noise is near the plan; the low-frequency sources, which the plan's -120 at Q = 10
did not count, take the VCO over.

**Not tried yet** (the VCO is not the noise budget's to change): a lower tail-filter corner (a
larger filter C or R: the filter's part falls as the square of its corner above it), a longer
pair for less flicker, less pushing (the fixed MOS capacitors on the tank follow its common mode),
gate resistors large enough that the gates' RC corner (about 5 MHz with 10 k) falls below the
offset (their noise above it falls as 1 / R), against the slower settling of the gates that a
larger R gives (failure note "vco: the AC-coupled varactor gates drifted for a microsecond after start-up").
The row is a stretch row: it gates nothing, so it has no pending row; this note holds the miss.
