# margin: a device's NaN margin was dropped unless it came first

**What failed.** The measurement tests (tests/test_margin.py) gave the margin part a NaN
vds - vdsat for the second device of cml2cmos_hi's input stage: margin_c2c_in_mv came out as the
least of the other two devices, and the part's own check ("a margin came out as NaN") never saw
it. With the NaN on the first device the same check stopped the part: the outcome depended on
the order of the devices. No run printed a NaN device line so far.

**Cause.** The least was taken with min(least, m): Python's min keeps its first argument when
the comparison with a NaN is false, so a NaN after the first device is skipped silently, and
a NaN first is carried to the end.

**Fix.** _devices stops the part (BenchError) on any device's NaN, after printing its line; the
final check stays. Test: tests/test_margin.py::test_a_nan_margin_fails (a NaN on each device in
turn, of both stages).
