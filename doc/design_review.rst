Design review: cases of the second review of the plan
=====================================================

The second review of the plan read the plan and the specification and simulated nothing. Each case
below held for the plan as written. For each: what it is, the shortest simulation run here, and
where it stands. A case that did not hold for the design as built is left out of this page.

1. Band search can keep the farther band
----------------------------------------

Three binary decisions and one count of "the other band of the last pair" can end on a pair that
does not hold the nearest band: when the lower band of a bracket counted below the target and both
bands of the next pair counted high, the search keeps the nearer of those two, while the band 4 MHz
from the target was counted earlier and dropped. The loop then locks 30 MHz or more off the band's
centre and the spread can push vctrl out of the pump's range.

Rule for band_cal: keep every count made during the search and choose the band whose count is
nearest 2.394 GHz among all of them; the fourth count stays, for code 0. rtl/band_cal.sv follows
it. The logic bench's case nearest runs it around the model on a table written from the tt table
with bands 4, 6 and 5 at 2405, 2370 and 2420 MHz at vdd/2: the search counts 4, 6, 5 and 6, ends
on the pair 5, 6, and chooses band 4 (design run of the logic bench at commit 6950f3b).

2. With spread off, the MASH still makes phase pulses inside the loop's bandwidth
---------------------------------------------------------------------------------

At the fraction 1 - 2^-24 the second accumulator borrows at a rate of n / 2^24 a cycle at cycle n,
each borrow giving a 23 then a 25: a 417 ps phase pulse for one reference cycle. An Icarus run of
the MASH (`make tb-mash`: tb/mash11_nominal_tb.sv, 20,000 divider cycles, frac 24'hFFFFFF) gave the
ratios 23, 25, then 24 until cycle 5,793, and 11 such pairs in all by cycle 20,000 (the next at
8,192, 10,033 and 11,585): the case holds. The
transistor loop's settling run ends after about 220 cycles, so it never sees one; the jitter budget
of the model must not either.

Rule for the spread control (ssc_tri and seq): with spread off, hold the ratio at exactly 24
(integer 24, fraction 0, accumulators cleared); run the MASH at 23 + frac only while spreading.
rtl/ssc_tri.sv and rtl/lavssc_ctrl.sv follow it. The logic bench's case spread runs it around the
model at the tt table: spread on, moduli 22 to 25 with a mean of 23.94000 over 3,200 cycles; spread
off, the triangle ends 3,199 divider cycles later and N then stays 24 in all of 20,000 cycles with
both accumulators at zero (design run of the logic bench at commit 6950f3b).

3. Chopping the comparator's inputs makes the two trim readings contradict
--------------------------------------------------------------------------

If chop swaps the comparator's inputs as well as the integrator's input and output, the duty
settles at +e and then -e while the comparator reads sign(e + c) both times; inverting the second
reading makes the pair disagree whatever e is.

The corrector as built (circuits/dcc.spice) already follows the suggested fix: chop swaps the
integrator's two halves (input gates and mirror sides) and leaves the comparator unchopped. Runs at
tt with a planted integrator offset of +/-30 mV and a comparator offset of +/-10 mV (2.4 GHz,
45 % input, trim at mid-code, 300 ns a run) gave readings at chop 0 and inverted chop 1 that agree
on the sign of the planted offset in all four cases; the same runs with a scratch copy in which
chop also swaps the comparator's inputs disagreed in all four. The cell's own fixed offset (about
-9.6 mV of the averaged outputs, 0.27 % of duty) does not flip with chop and adds to the
comparator's. rtl/dcc_trim.sv decides from the chop = 0 reading and the inverted chop = 1 one;
the logic bench's case trim runs it against the model's stand-in comparator (the integrator's
offset and the trim flip with chop, the comparator's offset does not). The dcc bench on
transistors, which comes with the next step, is where this case becomes a row.
