# spice: the figure parser read "x = 3.3V" as 3

**What failed.** The measurement tests (tests/test_spice.py, a garbled figure line must give no
figure) found that benches/spice.py's 'name = number' parser took a number cut short at any word
boundary: "x = 3.3V" gave 3.0, "x = 1.5e" gave 1.0 and "x = 1.2.3" gave 1.2, where each should
give no figure (and a deck that must print x then fails). No deck printed such a line so far
(ngspice's meas, print and echo write plain numbers), so no figure of a run was wrong; a deck
that echoed a value with a unit, or two values run together, would have passed a wrong figure.

**Cause.** The pattern ended the number with `\b`. After "3.3V" fails (no boundary between 3
and V), the regex backs off to "3.", where the dot and the next digit make a boundary.

**Fix.** The number must not be followed by a letter, digit, '_' or '.' (`(?![\w.])`): the lines
that ngspice prints ("tr = 1.150000e-08", "x2 = 2.3E-08", "p0 = 6.25e-09 targ= ...") read as
before, and the garbled ones give no figure. Test: tests/test_spice.py (the parser's cases, and a
deck that prints "x = 3.3V" must fail for want of x).
