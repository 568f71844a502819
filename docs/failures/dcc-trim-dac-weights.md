# dcc: trim DAC weights bent by narrow-width effects

**What failed.** The trim DAC's binary cells were drawn as one device each, w = 16, 8, 4, 2, 1,
0.5 um at l = 4, mirrored from a w = 16 reference. At mid-code (100000) the two halves of the
integrator should see equal currents (32 LSB each), but the settled duty moved the wrong way
between chop = 0 and chop = 1: oa - ob was -3.0 mV at chop = 0 and -14.6 mV at chop = 1, i.e.
about 5.8 mV of offset that flips with chop came from the DAC itself.

**Runs.** /work/dev/dcc/run.py tt 0.45 0 700 ic and tt 0.45 1 700 ic (tt_025C_1v80, 45 % input,
trim 100000; log /work/dev/dcc/matrix_old_dac.log), and the device check
/work/dev/dcc/proto/mtest.sp: at the same bias a w = 16 l = 4 device carries 34.9 uA where 16
w = 1 units carry 27.1 uA, and w = 0.5 carries half of w = 1 within 1 %.

**Cause.** Narrow-width effects: current per um of width is not constant from 0.5 to 16 um, so
the 31 LSB of the lower bits plus the fixed LSB summed to about 25 LSB against bit 5's 32.

**Fix.** Every cell and the reference diode are now copies of one unit (w = 1, l = 4) with
m = 2^k (and mult = 2^k so the kit's mismatch scales with the copies' area).
