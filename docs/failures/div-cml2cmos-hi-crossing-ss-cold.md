# div: cml2cmos_hi's input pair reaches triode at ss and -40 C (margin_c2c_in, open)

**What fails.** ss, -40 C, 1.71 V, res/cap high (ss_n40C_1v71): margin_c2c_in -1.7 mV against at
least 50 (XM1 7.7 mV, XM2 -1.7 mV, tail XMT 129.7 mV), with the tank's smallest swing there
(0.291 V a side at 0.764 V, design review R-15's source). At ss_125C_1v71 the same part gives
85.9 mV (the tail the least); at ff_n40C_1v89_rchigh 71.0 mV.

**Run.** blocks_each (crossings/lavssc-crossings.toml) at commit e446c53, `signoff sim` at ss_n40C_1v71, two ngspice (margin part).

**Cause, as far as read.** cml23's outputs reach vdd at their high level there (F0 1.292-1.711
V, against 1.311-1.648 V at ss_125C_1v71), and a pair device that carries the whole tail with its
gate at vdd has its source highest while its drain sits at vdd less its PMOS diode's Vsg, which
is largest at ss and cold: the pair's vds shrinks from both sides.

**Fix.** Not made (the pair's or the diode loads' sizing, against the divider's speed rows).
