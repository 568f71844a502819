# loop: the preset starts the loop while the VCO's varactor gates and tail gate still settle

**What failed.** In the all-transistor loop's settling run (2 us from the preset vctrl, the
filter's nodes set by .ic at that vctrl), the phase error was still drifting by about 3 ps every
100 ns at the end, with vctrl falling. The review of the first landing asked which node the
preset leaves unsettled. The same thing shows in the loop bench's settling run at tt_025C_1v80 of
the design run of commit 6519829 (band 3, preset 0.7982 V, first comparison at 54.358 ns; run
finished 2026-12-22 04:54): the phase error was +36.7 ps at 1.0 us, +9.2 ps at 1.5 us, -2.3 ps at
1.8 us and -8.3 ps at 2.0 us after the first comparison: -3.0 ps every 100 ns at the end. Over
1.0-2.0 us vctrl fell from 815.3 to 814.8 mV (mean over a reference period). Those figures are
read from that run's waveform; no loop run was made for this note.

**Runs.** Scratch decks, not committed, each run once in its own folder with one ngspice thread.
Each deck has the VCO (circuits/vco.spice) with its coil (circuits/coil.spice) and the six load
capacitors of the VCO bench. tt models with `.param vdd=1.8 coil_q=11` and `.temp 25`. The deck
holds vctrl fixed and adds a 0 V probe in the ib line, starts from the operating point with the
VCO bench's 100 uA, 100 ps kick, and uses a fixed 7.41 ps step (50 a cycle at 2.7 GHz). The
frequency is taken over windows of 50 periods of v(outp) - v(outn), and each node's mean over the
same window.

| deck | band, vctrl | what differs | length |
|---|---|---|---|
| a | 4, 0.8 V | ideal 20 uA into ib, trap | 3 us |
| b | 4, 0.8 V | circuits/bias.spice gives ib_vco (20 fF wire; the other five outputs each see 30 k to vdd) | 3 us |
| g | 4, 0.8 V | as a, with gear (the loop deck's method) | 3 us |
| c1 | 4, 0.8 V | as a, with the eight gate nodes preset 58-85 mV above their tap | 0.5 us |
| c2 | 4, 0.8 V | as a, gate nodes preset 94-137 mV above their tap, tail gate preset 1.15 mV above ib | 3 us |
| c3 | 4, 0.8 V | as a, only the tail gate preset 1.15 mV above ib | 3 us |
| e | 3, 0.7982 V | the loop run's band and preset, gear | 0.4 us |

**What each suspect does (deck a unless named).**

- *Varactor gate nodes (gp_x, gn_x) and their ladder taps.* When the oscillation builds up (in
  about 8 ns), the tank's common mode falls from 819.5 mV (the operating point) to 708.8 mV. The
  fall couples through the 0.8 pF coupling MIMs into the gate nodes, which dip by 58-85 mV (mean
  over 10-20 ns; fitted back to t = 0: 123, 137, 123 and 94 mV in groups a-d). The taps move
  with them, vba by 55 mV. They come back to their taps with time constants of 34, 35, 35 and
  28 ns (fits over 30-300 ns). The cell's comment says 10-20 ns. The VCO's frequency falls with
  them (fit over 30-200 ns: 35 ns). This is the large move.
- *The tail's gate filter (pg).* The same start-up kicks pg 1.16 mV below ib (fit at t = 0).
  The node comes back with a time constant of 1.02 us, not the comment's 0.48 us: the 120 k sees
  the 4 pF MIM plus about 4.5 pF of the tail's own gate, 8.5 pF in all. While pg comes back, the
  tail current falls by 35 uA and the single-ended swing by 4.1 mV (both 1.0 us). The frequency
  falls by 0.26 MHz with 1.01 us (fit over 0.3-3 us). This is the only slow node.
- *The varactors' n-well on vctrl.* 89 fC flows into the wells by 10 ns. It is back by 55 ns,
  and the net charge stays at -17 to -28 fC out to 3 us: 0.2 mV on the filter's 155 pF, or
  20 kHz. No slow part.
- *The bias block's start (deck b).* ib_vco stays at 19.75 uA, within 5 nA, over the 3 us. pg
  dips 1.14 mV and comes back with the same 1.02 us. The frequency runs 0.27 MHz below deck a's
  with the same shape. The bias block adds nothing slow.
- *The filter's C1 node.* At the operating point C1 stands at the preset vctrl, as it should. It
  is not slow by its own doing. It is the loop's integrator: it carries whatever frequency step
  the VCO makes after the first comparison out through the loop's slow tail, R1 C1 = 1.28 us.
- *Gear instead of trap (deck g).* The same time constants and steps (pg 1.15 mV, 1.02 us; gate
  group a 121 mV, 34 ns). The frequency runs 7.4 MHz lower, from gear's damping of the tank.

**How far the VCO moves (deck a, 50-period windows).**

| t (ns) | 32 | 53 | 74 | 116 | 201 | 306 | 959 | 2013 | 2983 |
|---|---|---|---|---|---|---|---|---|---|
| f (MHz) | 2377.31 | 2374.94 | 2373.62 | 2372.49 | 2372.04 | 2371.98 | 2371.89 | 2371.83 | 2371.80 |

- From the operating point to 2 us the VCO falls 8.5 MHz: from 2380.3 MHz (10-period window at
  15 ns, the first at full swing) to 2371.83 MHz. 5.5 MHz of that lies between the first
  50-period window (32 ns) and 2 us. All but 0.26 MHz of the fall belongs to the gate nodes and
  is over by 300 ns. The rest is pg's 0.26 MHz, which goes on for microseconds.
- The loop bench sets its preset from f over 70-90 ns of the first run (2373.36 MHz here), and
  makes the first comparison at about 55 ns. After that point the VCO still falls 2.96 MHz from
  its value at 55 ns, or 1.54 MHz from the preset window (1.30 MHz gate nodes, 0.24 MHz pg).
  That is the frequency step the loop must absorb into C1 after the start.
- Deck e, at the loop run's band 3 and 0.7982 V with gear, moves the same way. Its gate groups
  dip by 126 and 97 mV (groups a and d, fitted back to t = 0) and recover in 34 and 28 ns, and
  pg - ib is -1.17 mV over 30-60 ns. f falls 2.97 MHz from 55 to 300 ns, or 1.48 MHz from its
  70-90 ns window (2395.37 MHz).

**Why the loop drifts at 2 us.** A loop model in scratch (linear, not a bench) puts the pump's
charge Icp x te at each reference edge into the lpf cell's network (R1 8.5 k, C1 150 p, C2 2 p,
R3 1.8 k, C3 1.8 p plus 1.5 p of varactors). It uses Icp 190 uA and Kvco 104 MHz/V (band 3 at
0.8 V in the VCO table of that loop run). It starts at the loop bench's 0.5 ns error at 54.4 ns,
with the preset taken the bench's way (f over 70-90 ns of a PFD-off run). It is driven by deck
a's frequency and well current. It gives the phase error te at 1.99 us and its drift:

| model case | te at 1.99 us | drift (ps / 100 ns) |
|---|---|---|
| as the bench runs now (deck a's drift and well charge) | +32.2 ps | -2.7 |
| the 0.5 ns phase step alone (a VCO with no drift) | +14.1 ps | -1.3 |
| tail gate preset only (deck c3) | +26.9 ps | -2.6 |
| gate nodes and tail gate preset (deck c2) | +23.4 ps | -2.3 |
| first-run window 280-300 ns, first comparison at 285.5 ns (deck a) | +18.2 ps | -1.3 |
| the same, with the tail gate preset (deck c3) | +13.9 ps | -1.5 |

The model, like the loop run, has vctrl falling at the end. It does not give that run's negative
errors after 1.7 us: it has no pump mismatch or leakage, so its locked point is 0 ps. Read from
it:

- About half of the end drift (-1.3 of -2.7 ps / 100 ns) is the loop's own tail after the 0.5 ns
  phase step. No preset can remove it, and the twin loop shows it too.
- Most of the other half comes from the varactor gate nodes, which are still 14-30 mV low at the
  first comparison. The tail gate (pg) adds about 0.2 ps / 100 ns, and 5 ps of the error at
  1.99 us.

**Cause.** The preset leaves two start-up transients of the VCO running. The fall of the tank's
common mode at start-up couples into the AC-coupled varactor gates, which take 28-35 ns to
recover: f falls 1.3-3 MHz after the loop's first comparison. The tail's gate filter takes
1.02 us: 0.26 MHz more. Neither is a fault in the product, where the VCO starts once, before the
band search. The cell's comments understate both time constants by about two times (10-20 ns and
0.48 us against 28-35 ns and 1.02 us).

**Fix (for the loop bench's preset, benches/parts/loop.py).**

1. Hold the PFD off until the gate nodes have settled (about 8 of their time constants): first run
   T_PRE 300 ns instead of 90, T_PICK 280 ns instead of 50, so the first-run window is 280-300 ns
   and the first comparison comes at about 281-291 ns. At VCO level (deck a) f moves 0.17 MHz from
   300 ns to 2.3 us against 1.54 MHz from the present window. The cost, estimated and not run, is
   about 3 minutes on each first run and 3 minutes on the settling run, at the 82 ns of loop time
   a minute of the run above.
2. Preset the tail gate at its oscillating value, ib's operating point plus its start-up dip, in
   every first run after the first and in the settling run:

       .ic v(vcp)=V0 v(vctrl)=V0 v(xpll.xvco.pg)=VIB+DPG

   VIB is v(xpll.ib_vco) at t = 0 of the first run. DPG is minus the mean of
   v(xpll.xvco.pg) - v(xpll.ib_vco) over 30-60 ns of the first run, times 1.045 (e^(45 ns / 1.02
   us), its decay by then). It is 1.15 mV here: in deck b VIB is 0.65930 V, so the line reads
   `v(xpll.xvco.pg)=0.66045`. The loop deck must read VIB and DPG from its own first run. Deck c3
   shows it: pg - ib is -0.04 mV over 30-60 ns (deck a -1.12) and -0.002 mV at the end (deck a -0.07). f moves 7 kHz from 300 ns to 2.95 us (deck a
   -179 kHz). Fitted over 0.3-3 us, its slow part is 0.008 MHz, against deck a's 0.257 MHz.
3. Not recommended: presetting the eight gate nodes by .ic. It works at VCO level only with the
   dip fitted back to t = 0, because the nodes recover while the swing builds up. Deck c1, with
   the dip measured at 10-20 ns, still had the nodes 29 mV low at 10-20 ns. Deck c2 used the
   fitted dips (.ic at 0.74954 V on gp_a and gn_a, 1.09211 on gp_b and gn_b, 1.40659 on gp_c
   and gn_c, 1.70716 on gp_d and gn_d, with pg at 0.65916). Its f stayed within 0.26 MHz from 55 ns to 3 us. But the
   gates end 94-137 mV below where they start, so the varactors draw 158 fC for good from vctrl.
   In the loop that charge comes out of the filter during the first run's window, and in the
   model it takes back half of what the preset gains (+23.4 ps against +14.1 ps). The values also
   change with band, vctrl and corner.

No circuit was changed.

**State.** Not adopted in this step. The drift is inside the settled figure: the settling runs of
commit f69a228 end within 7.8 ps (tt), 11.7 ps (ss) and 8.1 ps (ff) of zero over their last 20
reference cycles, against the 20 ps of the row, and fix 1 would add about 8 minutes a corner to a
loop bench that already takes 38 to 49 minutes beside the other runs (the bench run-time record).
Fix 2 alone removes the smaller part (0.2 ps every 100 ns); fix 1 is the one that matters, and
comes with the model comparison, whose step response needs a start free of the VCO's own
transients.
