# cp: the band search's forcing impedance at vcp is 1547 ohm at ss and -40 C (open)

**What fails.** ss, -40 C, 1.71 V, res/cap high (ss_n40C_1v71): cal_rout_ohm 1547 ohm against at
most 100 (cal_forcing_impedance; 22.38 ohm at ff_n40C_1v89_rchigh); cal_vcp_offset 1.52 mV (met).

**Run.** blocks_each (crossings/lavssc-crossings.toml) at commit e446c53, `signoff sim` at ss_n40C_1v71, two ngspice (cal part).

**Cause.** Not found in this session: the cal decks' operating points were not read. The
forcing path is the pump's replica buffer holding vcp at vdd/2 during band search (DR-3); a 15x
rise at slow and cold points at a device of that path leaving saturation.

**Fix.** None yet.
