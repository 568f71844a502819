# cp: cascode bias with a zero-current state

**What failed.** In the bench's pump deck (supply ramped from 0, bias driving ib) the pump gave
no current at any vcp (tens of nA), though a .op with an ideal ib had found it working.

**Cause.** The PMOS cascode bias vpc came from a diode fed by an NMOS whose gate was nr, the sink
mirror's reference; nr is fed through a PMOS leg whose cascode gate is vpc. With vpc near vdd no
current reaches nr, nr stays at 0, and vpc stays near vdd: a stable zero-current state that a
supply ramp lands in.

**Fix.** The vpc diode's NMOS now mirrors nb0, a plain uncascoded NMOS copy of ib (one PMOS unit
into an NMOS diode), which depends on ib alone.

**Run.** benches/parts/bias.py deck bias_pump (/work/dev/bias/run_tt/bias_pump/bias_pump.sp) at
tt_025C_1v80.
