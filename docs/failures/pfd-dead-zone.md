# pfd and cp: a static charge at zero offset read as a 50-100 ps dead zone

**What failed.** pfd_dead_zone_ps = 50 / 100 / 50 at tt / ss / ff against 5 (pump bench, design
runs of 725ab73): about -7 fC a cycle at zero offset (-6.7 fC at tt, vdd/2), so offsets up to
+20 ps gave charge of the wrong sign.

**Cause, measured (tt, vdd/2, zero offset, waveforms of the linearity deck).**
1. The PFD's inputs were not loaded alike: ref clocks the enable flop (Xee) as well as the up
   flop, div only the dn flop. Through the bench's inverter drivers ref crossed 13 ps after div,
   and up rose 21 ps after dn: about -4.5 fC.
2. The switch drivers: the sink's vcp switch gate (gkv, a NOR) rises slowly and falls slower than
   the dump switch gate (gkd, a NAND); the sink's share of a cycle moves with vcp, because the
   switch threshold (ns + Vt) moves along two edges of different slopes: -2.4, -1.8, -1.0 fC at vcp
   0.4, vdd/2, 1.3 V with the enable load matched.
3. The bench: at ngspice's default chgtol (1e-14 C) a cycle's charge erred by up to 1.3 fC against
   a run at a 2 ps step, as much as a 5 ps offset's charge; the sign test was noise at that scale.

**Attempts.**
1. A dummy of the enable flop on div in circuits/pfd.spice (Xed: d = 1, reset off, output
   unused): up and dn now rise within 1 ps; -1.8 fC left at vdd/2 (design run, tt).
2. gkv's NOR pull-up trimmed (4 um: -2.4 / -1.8 / -1.0 fC; 8 um: -6.2 / -5.1 / -3.9; 2.5 um:
   -0.3 / 0.0 / +0.8 at tt, but +1.3 fC at ss, vcp 0.4 and +1.7 fC at ff, vcp 1.3: dead zone 10 ps
   there). The source's share hardly moves with vcp; the sink's spread was too wide to centre.
3. gkv's NOR pull-down from 1 to 2 um, so gkv falls as gkd does: the sink's change from vcp 0.4
   to 1.3 V fell from 1.7 to 0.9 fC at tt (1.3 at ff); then the pull-up at 3.9 um centres it. Bench:
   chgtol = 1e-16 in the linearity deck (agrees with the 2 ps run within 0.15 fC) and offsets of
   1 and 3 ps added.

**Figures.** pfd_dead_zone_ps 5 / 5 / 5 at tt / ss / ff (tt and ss: signoff sim pump at commit
85ffacb; ff: benches/dev.sh ff, bench pump, at 85ffacb). Zero-offset charge at vcp 0.4 / vdd/2 /
1.3 V: tt -0.67 / -0.26 / +0.34 fC, ss -0.20 / -0.55 / -0.38, ff -0.54 / +0.39 / +1.18. The margin
is thin: at tt, 0.4 V, +3 ps still gives -0.13 fC and +5 ps +0.26 fC; at ff, 1.3 V, -3 ps gives
+0.29 fC and -5 ps -0.21 fC (one 5 ps step is about 1 fC). What is left is the sink switch's
threshold moving with vcp along gkv's and gkd's edges.

## After the reset redesign (merge of commit 030355f)

The PFD's reset delay was redesigned beside this work (failure note "pfd: reset delay outside
200-300 ps at ss (fixed)"): the overlap on coincident edges fell from 294 to 241 ps at tt and
now depends a little on the offset (about 220 ps at +/-50 ps). The gkv trim above was made on the
old PFD; on the merged cells the pump bench reads pfd_dead_zone_ps 10 / 20 / 10 and cp_lin_dev_pct
3.49 / 6.35 / 2.08 at tt / ss / ff (signoff sim of 030355f at each corner). The trim is to be redone
on the new PFD; the row stands in the pending list with these figures.

## Trim redone on the merged PFD and pump (2026-12-22)

**What failed.** pfd_dead_zone_ps 10 / 20 / 10 at tt / ss / ff (signoff sim pump of 030355f): the
zero-offset charge at ss was +0.5 / +1.3 / +1.8 fC at vcp 0.4 / vdd/2 / 1.3 V (copy of the
linearity deck at 8b4516a), so offsets down to -10 ps gave charge of the wrong sign at 1.3 V.

**Cause.** The reset redesign changed the overlap (294 to 241 ps at tt, 267 at ss), and with it the
time both switches conduct and where the switch gates' edges fall: the old trim no longer centred.

**Attempts.**
1. With the pump's smaller cascodes and the vpc/vnc capacitors (note "cp: charge per cycle bends at
   large offsets", attempt 4) the zero-offset charges came to -0.2 to +1.1 fC over the nine corners
   and levels with gkv's pull-up at 3.9 um, then 4.1 and 4.3 um (about -0.15 fC per 0.2 um) to
   centre them (design runs, offsets 0 and +-5 ps). Pump bench at commit c19339b (4.3 um):
   pfd_dead_zone_ps 10 / 5 at tt / ss (tt at 0.4 V: +5 ps gave -0.10 fC; zero-offset charge
   -1.04 / -0.51 / -0.18 fC at tt; the buffer's cascodes, changed last, moved them).
2. The PFD's flop output changed (note "pfd: the earlier of up and dn ended about 20 ps after the
   later one", attempt 5), which moved the charges again: -0.52 to +0.93 fC over the nine at 4.3 um
   (design runs); 4.4 um sets the most negative (tt, 0.4 V) against the most positive (ss and ff,
   1.3 V) with about 0.25 fC to spare each way.

**Figures** (signoff sim pump at commit 23296af): pfd_dead_zone_ps 5 / 5 / 5 at tt / ss / ff (per
level 0.4 V / vdd/2 / 1.3 V: tt 5 / 2 / 3, ss 0 / 3 / 5, ff 2 / 2 / 5). Zero-offset charge at
0.4 V / vdd/2 / 1.3 V: tt -0.60 / +0.21 / +0.48 fC, ss -0.02 / +0.46 / +0.65, ff -0.26 / +0.41 / +0.86.
The margin is thin, as before: at tt, 0.4 V, +3 ps gives -0.01 fC and +5 ps +0.28 fC; at ss,
1.3 V, -5 ps gives -0.22 fC. What is left is the sink switch's threshold moving with vcp along the
gkv and gkd edges (the source's zero-offset charge hardly moves with vcp). Met; the pending row is
removed.
