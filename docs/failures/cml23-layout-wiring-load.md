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

**Fix so far.** Attempt 3: at tt the cell passes (3.4 GHz). Not tried yet: two NMOS rows (the
row's length is now most of what is left), dummies at the pairs' ends, a metal shield between the
clock tracks and their neighbours.
