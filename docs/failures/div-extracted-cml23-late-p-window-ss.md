# div: the extracted cml23 misses the late end of the p window at ss

**What failed.** With cml23's layout key back in signoff/lavssc.toml (the drawing of 49b12d4 at
the sizes of 000f93a, 476 fF of extracted wiring in all, ckp 42.9 fF, F 15.7 fF), the blocks bench
at ss_125C_1v71 gave div_errors = 4 and div_fmax_ghz = 0: `signoff sim signoff/lavssc.toml blocks
--corner ss_125C_1v71 --out build/signoff/x-blocks-ss` at commit f9814a4 (the trial merge of about
15:50 with the key). All four wrong periods are in the window deck (div_window_4.0ns: moduli
16, 31, 17, 30 twice, p changed 4.0 ns after each rising edge of div, 1.05 x the VCO's top,
2.689 GHz, the tank at 0.2936 V a side). Read from the deck's waveform of div (its div.txt):
periods of 16.02, 30.98, 16.10, 30.90, 16.02, 30.98, 16.10, 30.90 input periods where 16, 31, 17,
30 were due: each 17 came out as about 16 and the 30 after it as about 31, the same in both
rounds. Every other check of the part ran clean: the static moduli 16-31 and the MASH sequence
at 1.05 x the top and at fmin, and the sweep (moduli 17 and 31, p held) at 1.1, 1.2 and 1.3 x.

**On the schematic.** The VCO helper's blocks run at ss (its commit 27ea099: the same 4.4 mA
tail, cml23 and the output buffer of before the re-size) gave div_errors 0, the window deck clean,
div_fmax_ghz 2.718. No schematic run of this merge's cml23 sizes through the blocks bench was made.

**Cause, not settled.** The miss needs p to change late (the static decks with p held are clean
well above this frequency), so it is a timing one: the period's modulus is read after the late p
edge, or read on its edge. The period that should be 17 (p0 held at 1, p1-p3 falling 4.0 ns in)
came out 0.9 input period short, and its end 0.1 input period (37 ps) off the tank's grid, as an
edge read near a change would. circuits/mmd.spice puts the first p read about 16 input periods
after the tank edge that began the period, less the chain's delay (0.9-1.1 ns on the schematic):
4.8 ns at 2.689 GHz, so the 4.0 ns edge keeps about 0.8 ns, less set-up, only while the chain is
that fast. Two suspects, neither read from a waveform (the deck saves div alone): a longer chain
delay with the drawn F and clock loads, or cml23's swallow split over two clock edges by the
drawn wiring on mpb, which the schematic helper found in cml23's chain at ss (failure note "cml23:
the swallow split over two edges once mpb carried its drawn wiring", on that helper's branch).

**Next.** Rerun the window deck with F0, modin and mpb saved (v(xmmd.xc0.mpb) in the extracted
cell) and read which cell reads p wrong; then rerun the blocks bench at ss once the schematic
helper's mpb repair (modin's NAND made an inverter, tspc23's modout inverter widened) is drawn. The
key stays in signoff/lavssc.toml; the row stands in signoff/pending (lavssc:spec:div_errors and
extracted-cml23-in-lavssc).
