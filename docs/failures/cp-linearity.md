# cp: charge per cycle bends at large offsets (cp_linearity)

**What fails.** cp_lin_dev_pct = 3.14 / 3.42 / 3.14 % at tt / ss / ff against 2 (worst of vcp 0.4,
vdd/2, 1.3 V; tt and ss: signoff sim pump at commit 85ffacb; ff: benches/dev.sh ff, bench pump, at
85ffacb, since signoff sim timed out there at one ngspice). Before this work: 4.21 / 3.07 / 3.80 %
(design runs of 725ab73).

**Cause, as far as measured.** The charge slope is higher near zero offset than far from it, in
both directions and at every level: at tt, vdd/2, 210-220 uA from 0 to 50 ps, 178 uA from 100 to
500 ps (DC Icp 187.5 uA); at vcp 0.4 V 188-202 against 159-167 uA. A long one-sided pulse moves vcp
on C2 (1.5 pF) by up to 60 mV, and the switch's source node (ps or ns, about 150 fF of cascode
drains and switch) follows vcp through the switch and takes that charge out of the pump's current
(C_ps / C2 is about 10 %, estimated from the drawn diffusions, not measured); short pulses end before ps has followed. The excess over Icp near zero
is not explained yet.

**Attempts.**
1. The held dump node (docs: cp: the dump node was not held): removes the dump node's offset
   sharing into vcp. tt 3.14 % (from 4.21), worst at 0.4 V.
2. The zero-offset charge centred (docs: pfd and cp: a static charge at zero offset): removes the
   kink at zero; the deviation left is the bend above.
3. Steering switches twice as wide (PMOS 16 um, NMOS 8 um), so that ps follows vcp faster and the
   loss applies to short pulses too: 2.98 % at tt, vcp 0.4 V (design run of the linearity deck at
   85ffacb with the switches changed; not kept: the dead zone went to 10 ps and the trim would
   have to be redone at every corner).

**Left.** A switch whose source node does not follow vcp (the vcp switch run as a saturated
cascode, its gate at a bias level rather than the rail), or a larger C2 (the filter's, DR-4 / R-5),
would attack the cause; neither was tried.
