# div: one wrong period under mismatch after the output buffer grew

**What failed.** In CI run 17 (clean clone of d4bd28a, 24 December) the divider's mismatch
bench (divmm: the MMD on the tank of tests/cases/divmm_tank.txt at its smallest swing, 1.05 x
the VCO's top, 2.683 GHz) gave one wrong period in sample 6 at tt_025C_1v80: div_static_errors 1
of 14 periods, the MASH deck clean; the other nine samples were clean. The row
div_errors_mismatch (at most 0) failed, and CI run 17 ended red (SIGNOFF FAIL).

**What changed.** In CI run 16 (2cd4b00) all ten samples were clean. Between the two runs the
output buffer (circuits/cml2cmos.spice, the duty helper's repair for full swing at ss) gained two
inverters; the deck hangs that buffer on the tank as pll.spice does. Its input stage, and so the
tank's load, is the same; but with more devices in the deck every sample's mismatch draws fall
on the devices differently, so sample 6 is another die than before. The MASH's pipeline (the flow
helper's) did not change the deck's sequence of moduli (the same 18 ratios, tests/test_div.py).

**Cause, not yet found.** Which MMD stage misses on that draw has not been read from the run's
waveform (the session ended with the run). It shows that the divider at 1.05 x the VCO's top and
the smallest swing has little margin under mismatch: one die in ten already fails.

**Next.** Read sample 6's div_static deck (which modulus, which edge), then the stage's margin:
cml23's swallow at the smallest swing is the first suspect (its drawn cell misses divide by 3 at
ss, signoff/cml23.toml), then the first tspc23's set-up on modin. The row stands in
signoff/pending with its figure.

**On the extracted cml23.** With cml23's layout key back in signoff/lavssc.toml (commit f9814a4,
the trial merge of about 15:50: cml23 at the sizes of 000f93a drawn at 49b12d4, the new output
buffer), `signoff sim signoff/lavssc.toml divmm --corner tt_025C_1v80 --samples 10 -j 2` gave
div_errors 0 in all ten samples. The deck holds other devices than CI run 17's (the extracted
cell, the new buffer), so its sample 6 is another die again; the sample of CI run 17 has not been
read (its configuration, d4bd28a, was not rerun).
