# model: the spread rate crossed its window's mean

**Seen.** tests/test_model.py's case of a triangle off the nominal rate: ssc_rate read a 30.5 kHz
triangle as up to 30.73 kHz and a 31.7 kHz one as low as 31.56 kHz, by where the window started;
at 31.25 kHz it was exact.

**Cause.** ssc_rate counted crossings of the window's mean. Over its 6,400 reference cycles the
window holds whole spread periods only at 31.25 kHz; at any other rate the mean sits off the
triangle's middle, the crossing intervals alternate long and short, and their mean is pulled
toward the window's own rate: a rate just over the row's 31.5 kHz could read inside it.

**Fix.** The crossings are of the midrange, (max + min) / 2, the triangle's middle whatever part
of a period the window holds; the test now passes at every start phase of 30.5 and 31.7 kHz.
At the nominal rate both give the same figure.
