# cml23 layout: the first drawings loaded the clock and F with 3 to 12 times the wire estimates

**What failed.** cml23_fmax (at least 2.7 GHz) on the extracted cell, deck benches/cml23_fmax.sp:

| attempt | commit | area, um2 | wiring, fF | ckp / ckn, fF | F (outp / outn), fF | fmax tt | fmax ss |
|---|---|---|---|---|---|---|---|
| 1: one NMOS row in latch order, one metal3 track a net a channel | 3c0c19b | 22,508 | 766 | 118 / 112 | 60 / 59 | 2.4 GHz | 0 |
| 2: the four clock pairs and tails in one cluster under the coupling capacitors, a spacer track each side of the clock nets and of F, 1.5 um between devices | 6eda09d | 23,273 | 801 | 74 / 75 | 61 / 57 | 2.6 GHz | 0 |
| 3: tracks shared along each channel, the latches' logic in data order (LF2, LF1, LD2, LD1), the clock cluster at the right | 3b6445b | 15,344 | 654 | 60 / 66 | 29 / 28 | 3.4 GHz | 0 |

circuits/cml23.spice estimates 10 fF a node. At tt, attempts 1 and 2 failed divide by 3 from
2.6 and 2.8 GHz (no edge: the swallow path loses); at ss attempt 1 divides by 2 at no step, attempts 2 and 3 up to
2.4 and 2.8 GHz, and none divides by 3 (see the note "cml23: divide by 3 fails at ss at the smallest tank
swing, on the schematic too").

**Run.** `signoff sim signoff/cml23.toml cml23 --corner tt_025C_1v80` (and ss_125C_1v71) at each
commit, out folders /tmp/lay/fx_*, fx2_*, fx3_*; capacitances summed per net from
`signoff extract signoff/cml23.toml cml23`.

**Cause.** A single row of 56 devices about 190 um long, and in attempt 1 every net on a track of
its own: the clock nets ran the row's length twice (the interleaved gate contacts of the 0.15 um
clock devices put them in the channels above and below the row), beside each other (the tracks
were in name order, so ckn lay next to ckp, outn next to outp), and every drop crossed up to 30
tracks. The clock behind the 250 fF coupling lost a quarter of its swing at the gates.

**Fix (issue 21, item 3; design review R-17).** The drawing was redrawn to a wiring budget (15 fF
or less on each clock net, 10 fF or less on F, about 4,000 um2 or less), on branch wip-draw:

| attempt | commit | area, um2 | wiring, fF | ckp / ckn, fF | clkp / clkn, fF | s1-s4, h1-h4, fF | F (outp / outn), fF |
|---|---|---|---|---|---|---|---|
| 4: five rows (tails, D latches, clock pairs, F latches, loads and PMOS), links in metal4 | 15cd005 | 6,605 | 502 | 42 / 45 | 23 / 20 | 10.4-18.0 | 32 / 32 |
| 5: LD1 beside LF2 (F in two rows), links where they lengthen the tracks least, 1.1 um between devices | 529c7e3 | 4,720 | 424 | 40 / 36 | 23 / 20 | 7.8-17.5 | 15.6 / 14.6 |
| 6: each latch's loads over it, LF1's four devices on s1 side by side, 0.9 um between devices, hold pairs and F's data pairs one device a side, each tail in two pieces on two rows | 8b967f6 | 3,827 | 399 | 37.6 / 36.4 | 24 / 21 | 7.4-14.8 | 14.5 / 15.2 |
| 7: clock pair units one 4 um finger (gates on one side), the clock nets' and F's links 1.5 um from others, vb's MIM over the PMOS (its vss plate shields ib from clkp) | 3058001 | 3,842 | 390 | 31.1 / 30.2 | 20.1 / 21.2 | 8.8-17.0 | 12.6 / 14.0 |
| 7b: s1 on the fewer diffusion columns of LF1's devices that share it | e165814 | 3,842 | 390 | 31.2 / 30.2 | 20.1 / 21.2 | 8.8-14.1 | 12.8 / 14.1 |
| 8: the schematic helper's sizes of 000f93a (clock pairs 20 / 25 um, as one 10 / 12.5 um finger a unit; MIMs 15 um; holds 6 / 8 um; loads 5.5 / 3.9 um) | 49b12d4 | 5,135 | 476 | 42.9 / 42.5 | 34.1 / 32.6 | 13.9-19.2 | 13.9 / 15.7 |
| 9: the schematic of 2af2ade (mpb from an inverter of modin, 3 / 6 um, the PMOS in two fingers; pb from a 0.5 / 1 um inverter of p; the switch XMA2P beside XMA2, five devices on s1) | 44b9a27 | 5,198 | 497 | 42.8 / 42.4 | 34.0 / 32.8 | 14.2-19.6 | 13.9 / 15.8 |

Figures: `make layout`, `signoff extract signoff/cml23.toml cml23`, then `python3
benches/cml23_wiring.py build/extracted/cml23.spice` at each commit (the cml23 bench prints the
same through its post script); drc and lvs clean at each (`signoff run signoff/cml23.toml --only
drc,lvs,pex`). The gate side of each coupling MIM is now its top plate (circuits/cml23.spice at
d79e528): Magic extracts 4.4 fF from the bottom plate to the substrate against 1.1 fF from the top.

What the budget still misses at 49b12d4 (the sizes of 000f93a; the same at 44b9a27), and why:
- ckp, ckn, clkp, clkn: Magic extracts capacitance between the two plates of each coupling MIM
  (its metal4 over its metal3, in parallel with the MIM and adding to the coupling, not loading
  it): 11.8 fF for an 11.2 um MIM drawn alone by the kit's generator (scratch extraction), 21.2
  fF for the 15 um MIMs of 000f93a. With it no net on a coupling MIM's plate can meet 15 fF;
  without it ckn reads 21.9 fF (wiring_clk_max_less_mim_ff): the gates of 20 / 25 um clock pairs,
  their straps and a 26 um track.
- s1-s4, h1-h4 (13.9 to 19.2 fF; 8.8 to 14.1 at the old 8 / 10 um clock pairs): a clock pair's
  drain faces its source along a 10 um finger (t2 to h2 5.7 fF). Metal1 over only the middle
  30 % of each finger cut them by about 2 fF (a trial, not kept): it adds source and drain
  resistance that a capacitance-only extraction does not see. Two 5 um fingers a unit (gates on
  both sides, joined by a metal1 bar) gave 9.3-16.0 fF there but ckp 53.9 fF (a scratch copy).
- F (15.7 fF against 10): LF2's drains and hold pair, the gates of LF1 and LD1 and the loads,
  on a 20 um track; 2.8 fF of it is outp to outn, 1.9 to h2.
- The area, 5,135 um2 against R-17's about 4,000 (met at 3,842 with the old sizes): the clock
  row is 13 um tall and the row of MIMs (15 + 15 + 8 um) sets the width, 48.5 um.
These stand in signoff/pending (cml23:spec:cml23_wiring_clk, cml23:spec:cml23_wiring_f).
Not tried: a shield track between F and its neighbours, LF2's loads in a row of their own, the
MIMs in two rows (the width), the clock pairs in 5 um fingers with four units a side placed
a b b a a b b a (tried once on a scratch copy at 000f93a's sizes: ckp 53.6 fF, not kept).

**The chain at 2.74 GHz, ss, on the drawing of 2af2ade's schematic (44b9a27).** The schematic
helper's bench of 2af2ade (held and chain, from 0.95 x fmin; its deck and post script taken from
branch wip-cml23b for the run only, not committed here) on the extracted cell, `signoff sim` at
ss_125C_1v71 at 44b9a27: held clean at all ten steps to 3.04 GHz at both swings, the swing search
clean down to 0.075 V a side at fmin, the chain clean at 2.14 and 2.44 GHz, and at 2.74 GHz one
swallow too many (modulus 31 read 32, 17 read 18 at the full swing; 31 read 35 and F's periods
split, 2.32 / 1.65 input periods, at 0.67 of it): fmax_chain_ghz 2.436, the row's 2.7 missed.
The same bench held the chain at 2.74 GHz on the schematic with its estimated wire loads. Cause,
not settled by a run: the loop's nets are drawn heavier than those estimates (modin 16.2 fF
against 13, mpb 22.1 against 20 with 6.5 fF of it between the two, which switch in opposite
directions; pb 20.3 against 5; a1 13.8 against 10; dn 28.2 against 24). Not tried: mpb's and
modin's tracks apart, pb's run shortened. The bench of the next commit on wip-cml23b, cd2262b
(the tank at the swing budget's VCO: 0.300 V a side at ss; same cell), on the same drawing and
the same way (build/cml23_new2.toml): held to 3.04 GHz, chain to 2.44 GHz, and at 2.74 GHz
modulus 31 read 32 and 17 read 18 at both swings; fmin_swing_v 0.090.
