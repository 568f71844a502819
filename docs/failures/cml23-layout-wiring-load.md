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

Figures: `make layout`, `signoff extract signoff/cml23.toml cml23`, then `python3
benches/cml23_wiring.py build/extracted/cml23.spice` at each commit (the cml23 bench prints the
same through its post script); drc and lvs clean at each (`signoff run signoff/cml23.toml --only
drc,lvs,pex`). The gate side of each coupling MIM is now its top plate (circuits/cml23.spice at
d79e528): Magic extracts 4.4 fF from the bottom plate to the substrate against 1.1 fF from the top.

What the budget still misses at 3058001, and why:
- ckp, ckn, clkp, clkn: Magic extracts about 12 fF between the two plates of each 11.2 um MIM
  (its metal4 over its metal3, in parallel with the MIM and adding to the coupling, not loading
  it); a MIM drawn alone by the kit's generator reads 11.8 fF (scratch extraction). With it no
  net on a coupling MIM's plate can meet 15 fF; without it ckp reads 19.0 fF
  (wiring_clk_max_less_mim_ff), the clock pairs' gates, their straps and a 26 um track.
- s1 (17.0 fF): LF1's common source joins four devices and the clock pair; its fingers'
  metal over diffusion faces b2 and a1 (2.1 and 1.6 fF). With the clock pairs in 2 um fingers
  (attempt 6) s1 read 14.8 fF, ckp 37.6.
- F (14.0 fF against 10): LF2's drains, its hold pair, the gates of LF1 and LD1 and the loads,
  on a 20 um track; 2.5 fF of it is outp to outn.
These stand in signoff/pending (cml23:spec:cml23_wiring_clk, cml23:spec:cml23_wiring_f).
Not tried: a shield track between F and its neighbours, the clock pairs in 3 um fingers, LF2's
loads in its own row.
