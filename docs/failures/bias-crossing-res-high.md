# bias: the beta multiplier's outputs at 13.4-13.8 uA with ff transistors and res high (open)

**What fails.** ff, -40 C, 1.89 V, res/cap high (ff_n40C_1v89_rchigh): ib_vco 13.79, ib_cml /
ib_div / ib_buf 13.4, ib_dcc 13.65 uA against 18-22 uA (rows bias_vco to bias_dcc).

**Run.** make crossings at commit 17501f7 (crossings/lavssc-crossings.toml, `signoff sim` of one bench at one crossing, two ngspice), blocks bench (bias part).

**Cause.** A beta multiplier's current goes as 1 / (mu Cox (W/L) RB^2). The lock's corners pair
res high with ss at 125 C (low mobility) and res low with ff at -40 C (high mobility), where the
two partly cancel; ff at -40 C (high mobility) with res high (RB^2 up about 30 %) adds them.

**Fix.** Not made: a reference whose current does not go as 1/R^2 (or a trimmed RB) is a
redesign of the bias block. The other parts of the bench feed their blocks from ideal 20 uA
sinks, so no block was run at 13.4 uA here.

**At ss, -40 C, 1.71 V, res/cap high (ss_n40C_1v71)** the bias part did not finish: its
bias_consumers deck (the real consumers on the outputs) stopped in ngspice with "out of range
for cosh", the varactor model's overflow that the tool notes describe (blocks_each at commit
e446c53); no bias figure exists there.

**The other way, ff, 125 C, 1.71 V, res/cap low (ff_125C_1v71):** ib_vco 30.0, ib_cml / ib_div /
ib_buf 26.98, ib_dcc 29.61 uA against 18-22 (blocks_each at commit e446c53), RB low.
