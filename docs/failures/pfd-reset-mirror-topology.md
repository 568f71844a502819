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
design: pump bench pfd_reset_ps 240.9 / 267.1 / 242.5 ps at tt / ss / ff on commit 964f308,
and in the scratch deck on the same circuit 328.1 ps at ss and -40 C, 192.0 ps at ff and 125 C,
288.1 ps at tt and -40 C, 225.1 ps at tt and 125 C (the inverter chain: 355.8 at ss and -40 C,
270.9 at ff and 125 C).

**Run.** Scratch copies of the pump bench's PFD deck (b), build/scr/p5 (attempt) and f3 (fix) in
/work/dev/pfd, at tt_025C_1v80, ss_125C_1v71, ff_n40C_1v89, and build/scr/xfin with the
signoff headers of those corners at the other temperature (.temp -40 or 125).
