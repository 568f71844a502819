# loop: the static offset read from the ten cycles' line followed the MASH's start

**Runs.** The ten transistor cycles at tt_025C_1v80 on the cells of commit b3d5aaf: `signoff sim
signoff/lavssc.toml loop --corner tt_025C_1v80` (MASH reset released at 1 ns), and the same cycles
alone in a scratch driver of benches/parts/loop.py with the MASH's reset released at 20 ns, after
div's first edge (15.6 ns), so that its sequence starts one divider cycle later (24 December,
14:49-15:45). Cycles recorded in tests/cases/loop/cycles_tt_base.txt and cycles_tt_shift.txt.

**What failed.** loop_static_offset (zero_charge_err_ps) was the intercept of the least-squares line
of the pump's charge against the phase error over the ten cycles (R-10). With the MASH's start one
cycle later it went from +13.97 to +1.35 ps. Fitted only on the cycles within the pump's
cp_linearity range (|error| <= 0.5 ns, 9 of 10 in each run) it read +13.64 and +1.32 ps; within
250 ps (5 and 7 cycles) +11.54 and +3.34 ps. No span repeats within 1 ps. CI runs 16 and 17 saw the
same when the MASH's pipeline moved the moduli by one period (+3.05 to +13.97 ps at tt).

**Cause.** A cycle's charge depends on the cycles before it, not on its own error alone: a pulse of
several hundred ps moves vcp on C2 (72 fC into 1.5 pF is 48 mV), and the pump's up and dn currents
differ with vcp, so the next cycles' charge is off the line by a few fC. Per cycle, the error less
the charge over 188 uA ranges from -11.4 to +17.5 ps across the two runs; cycle 3 of the shifted
run (+1.33 ps after a +398 ps cycle) read -0.007 fC, cycle 1 of each run (no history, vcp at the
preset) +7.8 and +7.9 ps. The MASH puts the ten errors hundreds of ps apart, so the history
differs with every shift of its pattern, and the line reads it as an offset.

**Fix.** The static offset is read where it is defined: in lock with spread off (N = 24), over the
settling run's 20 settled cycles, as the mean error less the mean charge over Icp (benches/parts/
loop.py, settled_zero). There every cycle follows cycles of the same few ps, vcp sits at its
locked level, and the charge is within 0.2 fC (1 ps). With spread off the MASH holds p = 8 from its
reset, so its start cannot enter. The ten cycles' line is still printed (cycles_line_zero_err_ps)
and judges nothing.
