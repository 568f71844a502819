# pfd: the earlier of up and dn ended about 20 ps after the later one (cp_linearity)

**What fails.** On the merged PFD and pump (commit 030355f) the charge per cycle bends: at ss,
vcp 1.3 V, the residual from the fitted line is +2.9 fC at +100 ps and -2.6 fC at -150 ps (about
4 % of Icp x 0.5 ns), an odd S around zero on top of the pump's own bend (cp_lin_dev_pct 6.35 % at
ss; note "cp: charge per cycle bends at large offsets (cp_linearity)").

**Cause, measured.** The widths of up and dn, per offset, in a copy of the pump bench's linearity
deck with probes (ss_125C_1v71, vcp 1.3 V; up/dn at vdd/2):

| offset | up width | dn width | (up - dn) - offset | overlap |
|---|---|---|---|---|
| 0 | 269.1 | 268.6 | +0.5 | 268.6 |
| +50 | 307.1 | 247.2 | +9.9 | 247.2 |
| +100 | 355.8 | 238.6 | +17.2 | 238.6 |
| +300 | 560.3 | 237.7 | +22.6 | 237.7 |
| -300 | 237.8 | 558.4 | -20.6 | 237.8 |

Both pulses rise within 2 ps of their input edges, but the earlier pulse falls about 20 ps after
the later one once the edges are 150 ps or more apart. The flop's output q is the NOR of the slave
node s and r, pulled up through two 6 um PMOS in series into about 40 fF (the two output
paths, the reset NAND, the slave's feedback inverter, 10 fF of wire); its last 0.2 V takes
about 100 ps a step at ss, and s itself settles slowly through the slave's minimum pass gate. When
r rises, the earlier flop's q has settled (1.75 V with r's kick) and the later one's has not
(1.53 V), so the later q crosses vdd/2 about 20 ps sooner (q falls at 11 mV/ps through the NOR's
1.5 um NMOS). That is +-20 ps x Icp (about +-3 fC) for every offset beyond 150 ps and less
near zero. The overlap itself also shortens with the offset (268.6 to about 238 ps: the reset
delay runs 26 ps shorter when one slave node has fallen well before the other), but that only
enters through the up/dn mismatch in the overlap (about 0.2 fC).

**Attempts** (copies of the linearity deck with offsets 0, +-100, +-300 at ss, vcp 1.3 V, and the
coincident overlap at each corner, vcp vdd/2; pump cells of 8b4516a unless said; 1-4 not kept).
1. The NOR's series PMOS from 6 to 12 um: (up - dn) - offset 5.6 / 4.6 ps at +100 / +300 ps, but
   the overlap grew to 384 ps at ss (q's faster rise left the reset delay, which starts from s,
   where it was, and r now drives twice the gate), out of 200-300 ps.
2. Only the r-side PMOS at 12 um and a 6 um keeper from vdd to the stack's middle, gated by the
   flop's inverted q: 16-17 ps (the s-side PMOS, still 6 um, limits), overlap 305 ps.
3. Both at 12 um and the slave's input pass gate with a 2.6 um NMOS (s falls faster): 2-6 ps, but
   overlap 370 ps at ss; with the reset delay's charge source from 4.8 to 12 um the overlap came to
   300 / 239 / 211 ps at ss / tt / ff (span 1.42:1 against 1.11:1) and the excess came back, 10 / 7 /
   4 ps at +300 ps (vcp vdd/2): the shorter the reset, the less q has settled when it comes.
4. The output pre-drivers as NAND(q, rb) (and the upb/dnb drivers as NAND of q and rb through the
   matching pass gate), so that the pulses end on a signal common to both flops; rb from a 4x
   inverter on r, then from the delay element's detector through two inverters (pump cells of
   c19339b): 18-20 ps still. rb fell 68-97 ps after r, no sooner than the later q, and the NAND's
   output rise (about 70 ps at ss) still depends on when its q input falls.

5. (Kept.) Make q's level at the reset matter less instead: the NOR's NMOS on r from 1.5 to 4.5 um
   (q falls about three times as steeply, so a given difference in level is a third of the time)
   and the series PMOS from 6 to 8 um (q a little nearer vdd when r comes). (up - dn) - offset
   5.2 / 5.6 / -4.5 ps at +100 / +300 / -300 ps at ss, vcp 1.3 V (from 17.2 / 22.6 / -20.6); the
   coincident overlap 239 / 226 / 224 ps at ss / tt / ff in the same deck (q falls sooner after r).
   The zero-offset charge moved with it, so the gkv trim was redone (note "pfd and cp: a static
   charge at zero offset read as a 50-100 ps dead zone").

Figures of the pump bench on the kept design: see the note on the bend of charge per cycle
(cp_linearity), section of 2026-12-22.

**Run.** Scratch copies of the pump bench's linearity deck (benches/parts/pump.py, deck (d)) with
0 V probes in series with the vcp switches, build/scr in /work/dev/pump2, at ss_125C_1v71
(attempts 1-5), tt_025C_1v80 and ff_n40C_1v89 (the overlaps of attempts 3 and 5).
