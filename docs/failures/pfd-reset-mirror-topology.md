# pfd: reset delay, attempt 3 - the mirrored current source next to the charge node

**What failed.** The charge current mirrored from (vdd - Vsg)/R with the two switches (su, sd)
between vdd and the source and the source's drain on the charge node x: pfd_reset_ps 372.9 /
444.4 / 296.3 at tt / ss / ff (span 1.50:1), 491.7 at ss and -40 C, 294.4 at ff and 125 C.

**Cause.** A clean current source makes the delay C x V / I with I = (vdd - Vsg)/R: R is 14 %
high and vdd 5 % low at ss, and the detector's own slope adds an NMOS-limited edge, so the charge
slows at ss as much as a gate does.

**Fix.** The source on top (drain x1 at vdd when idle), the switches below it: when the switches
close, x1 and x2 share their charge into x and the source then runs at a low drain voltage,
where its share of the mirror's current rises when hot (its threshold falls). This is the final
design: 239.6 / 263.4 / 241.2 ps (design runs, scratch deck as below, on the committed
circuits/pfd.spice), 338 ps at ss and -40 C and 194 ps at ff and 125 C with the source 3.8 um wide.

**Run.** Scratch copies of the pump bench's PFD deck (b), build/scr/p5 (attempt) and f3 (fix) in
/work/dev/pfd, at tt_025C_1v80, ss_125C_1v71, ff_n40C_1v89 and the cross-temperature headers.
