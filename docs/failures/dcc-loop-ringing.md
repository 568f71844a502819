# dcc: the first faster duty loop rang at ss

**What failed.** To shorten the duty bench (failure note "dcc: a run of the duty bench takes
about 7 minutes, not 2"), the corrector's averaging filters were cut from one 10 ns RC section to
two of about 0.5 ns (5 k / 100 fF, then 10 k / 50 fF, a 20 k / 100 fF section for the comparator)
and the integrating capacitor from 3 to 0.6 pF. Scratch decks of the corrector alone (an ideal
pulse at 2.4 GHz, trim 100000, chop 0, from vc = 0.9 V, one ngspice each, design session of 24
December): at ss a 40 % input left out at 34.18 % and outb at 64.62 % with vc swinging 0.96 to
1.08 V, a limit cycle; with 1.2 pF the same, 54.78 / 45.58 %; at tt it settled with a ringing of
about 40 ns period.

**Cause.** Two poles beside the filter's: the mirror's gate (W 10 / L 2 PMOS, 20 um2 of gate, a
pole near 0.17 Grad/s at 7.5 uA) and the pair's gates and the comparator's section loading oa and
ob (about 90 fF beside the 50 fF of the filter). The loop's gain at ss is about three times tt's.

**Fix.** The mirror 8 / 0.5 um (4 um2), the pair 1.5 / 1 um (the same W / L at a quarter of the
area), the comparator's section 80 k / 25 fF, the filter 2.5 k / 100 fF then 5 k / 50 fF (the
ripple on oa - ob about 0.1 V peak to peak, symmetric), and 1.8 pF (1.5 pF still rang for about
50 ns at ss with a 50 % input, where the stages' gain is highest; 0.9 pF with NMOS stacks of 4 um
oscillated there, 43.06 / 57.06 %). Commit ae1b68a. The ss 50 % case was not run on the final
cut; the duty bench's ss runs sit at 27 / 72 %, where the gain is lower.
