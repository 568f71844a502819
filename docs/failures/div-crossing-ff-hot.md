# div: no output edge in the phase deck at ff, 125 C, 1.71 V (open)

**What fails.** ff, 125 C, 1.71 V, res/cap low (ff_125C_1v71): the divider part's phase deck
(div_phase: the MMD on the Norton tank at 1.05 x the VCO's highest frequency there, 2.528 GHz,
so about 2.65 GHz, at the tank's smallest swing 0.2169 V a side, common mode 0.708 V) printed 0
rising edges of div where 3 are needed, and the part stopped the blocks bench; div_errors has no
figure there. At ff_n40C_1v89_rchigh div_errors is 0 (met); at ss_n40C_1v71 0 (blocks_each).

**Run.** make crossings at commit 17501f7 (crossings/lavssc-crossings.toml, `signoff sim` of one bench at one crossing, two ngspice), blocks bench.

**Cause, as far as read.** In the same crossing's margin part (blocks_each at commit e446c53:
mmd at modulus 23 on an ideal 2.4 GHz sine), cml23's output F0 swung only 1.534-1.581 V: the
first cell hardly toggles there even at 2.4 GHz. The bias block's outputs run at 27-30 uA there
(against 18-22), though the divider decks take ideal 20 uA sinks; the cells are slowest hot at
1.71 V, and the test frequency follows the VCO's top, highest at the crossings with cap low. Not
settled which of these stops cml23.

**Fix.** None yet.
