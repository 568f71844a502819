# pfd: reset delay, attempt 2 - a current source near its threshold

**What failed.** The slave-node start with the charge current from a PMOS whose gate sits at a
diode-connected NMOS's Vgs (about 0.8 V: |Vgs| about 1 V, near the PMOS threshold) gave a flat
pfd_reset_ps over the three corners, 221.9 / 215.9 / 202.8 ps at tt / ss / ff, and at the next
width 264.4 / 253.4 / 241.4 ps. The same circuit at the temperatures the corners do not pair gave
3599 ps at ss and -40 C, 570 ps at tt and -40 C, 182 ps at tt and 125 C, 146 ps at ff and 125 C.

**Cause.** Near its threshold the PMOS's current is exponential in |Vtp|, which falls about
1.5 mV/K: hot and slow (ss_125C) and cold and fast (ff_n40C) cancel, but slow and cold adds up.
The specification's range is -40 to 125 C at every process, so the flatness over three corners
hid a delay that grows fifteen-fold inside the operating range.

**Fix.** The charge current mirrored from (vdd - Vsg)/R through a res_high_po (attempt 3 and the
final design); its temperature slope is that of a Vsg over a volt, not an exponential.

**Run.** Scratch copies of the pump bench's PFD deck (b), build/scr/p3 in /work/dev/pfd, at
tt_025C_1v80, ss_125C_1v71, ff_n40C_1v89, and the same headers with .temp -40 (ss, tt) and 125
(ff, tt).
