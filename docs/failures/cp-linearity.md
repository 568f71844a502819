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

## On the merged PFD and pump (2026-12-22)

**What fails.** cp_lin_dev_pct 3.49 / 6.35 / 2.08 % at tt / ss / ff (signoff sim pump of 030355f);
at ss 4.69 / 3.71 / 6.35 % at vcp 0.4 / vdd/2 / 1.3 V.

**Cause, measured** (a copy of the linearity deck with 0 V probes in series with the vcp switches,
ss_125C_1v71, vcp 1.3 V, cells of 8b4516a). Two parts, of about equal size:
1. PFD: the earlier of up and dn ends about 20 ps after the later one once the edges are 150 ps
   apart (note "pfd: the earlier of up and dn ended about 20 ps after the later one"): an odd S of
   about +-3 fC around zero. Taking 20 ps x Icp out of the measured charges leaves 4.6 %.
2. Pump: at 1.3 V the vcp source switch is in triode and its source node ps (and the mirror node sa
   under the cascode, which is near triode at ss: 0.09 V across it) follow vcp, which rises 35 mV
   on C2 in a 500 ps pulse; the charge into their drains, and a 21 mV kick on the cascode gate vpc
   when the switches turn, come out of the pulse. The source delivers 137 uA at the start of a long
   up pulse and 124 uA at its end (DC Icp 151 uA, flat to vcp 1.45 V in a DC sweep), so the slope of
   charge against offset beyond +300 ps is 121 uA against 137 uA beyond -300 ps. At 0.4 V the same
   happens to the sink (ns and ka follow vcp). The sink's switch at 1.3 V is a saturated cascode
   by itself (ns sits at 0.6-0.7 V), which is why the far negative side holds its slope.

**Attempt 4 (kept): less capacitance on ps and ns, vpc and vnc held.** Cascodes of the pump legs
at the same W/L and half the drain area (PMOS 10/0.5 to 5/0.25, NMOS 4/1 to 2/0.5; the sink's
reference leg and the buffer's legs likewise, so the copies stay alike) and 2.5 pF MOS capacitors
on vpc (to vdd) and vnc (to vss). ss, vcp 1.3 V, design runs: 6.36 % to 4.50 % (cascodes), 4.58 %
with the capacitors (these moved the zero-offset charge by -0.6 fC but not the bend).

**Attempt 5 (kept): the PFD's flop output** (note "pfd: the earlier of up and dn ended about 20 ps
after the later one", attempt 5): the early pulse's excess from about 20 ps to about 5 ps at ss.

**Figures** (signoff sim pump, gkv pull-up 4.4 um; residuals from the fitted line in % of Icp x 0.5 ns):

| run | corner | 0.4 V | vdd/2 | 1.3 V | cp_lin_dev_pct |
|---|---|---|---|---|---|
| 030355f (before) | tt / ss / ff | - / 4.69 / - | - / 3.71 / - | - / 6.35 / - | 3.49 / 6.35 / 2.08 |
| c19339b (attempt 4) | tt | 1.82 | 1.57 | 2.67 | 2.67 |
| c19339b (attempt 4) | ss | 3.40 | 3.15 | 4.69 | 4.69 |
| 23296af (4 and 5) | tt | 1.26 | 0.91 | 2.04 | 2.04 |
| 23296af (4 and 5) | ss | 2.37 | 1.95 | 3.86 | 3.86 |
| 23296af (4 and 5) | ff | 0.72 | 0.48 | 0.95 | 0.95 |

**Left.** ss and tt at 1.3 V: the largest residual is now at +500 ps (-3.9 % at ss, -2.0 % at tt),
the source's loss in a long up pulse when ps and sa follow vcp near the top of the range, with a
smaller S (+-1.5-2 % at ss around +-150 ps) from what remains of the early pulse's excess and the
overlap's dependence on the offset. At ss, vcp 1.3 V, the source's mirror and cascode have 0.3 V
between them, so the vcp switch cannot be run as a saturated cascode there; what is left to try: a
larger C2 (the filter's, DR-4 / R-5; the loss scales as C_ps / C2), a regulated (gain-boosted)
cascode that holds sa, or a reset that leads both flops' q by more than a gate's edge.
