# cml23: divide by 3 fails at ss at the smallest tank swing, on the schematic too

**What failed.** The fmax deck (benches/cml23_fmax.sp: cml23 on the tank at the VCO's smallest
swing, 0.169 V a side at ss, p and modin held high) finds no clean divide by 3 at ss_125C_1v71 at
any frequency of its list (2.2 to 4.2 GHz), on the extracted cell of every layout attempt (note
"cml23 layout: the first drawings loaded the clock and F ...") and on the schematic.

**Runs.** `signoff sim signoff/cml23.toml cml23 --corner ss_125C_1v71 --schematic --out
/tmp/lay/fxs_ss` (the LVS schematic, without the wire loads: F does not toggle at all, peak
difference 0.03-0.06 V); scratch decks in /tmp/lay/dbg, the signoff deck at 2.2 GHz with
circuits/cml23.spice as simulated (its 10 fF wire loads in): divide by 2 clean, divide by 3 gives
periods of 1.91-1.96 input periods (the swallow is lost each time). Removing any one of the
twelve wire loads keeps divide by 2; removing all twelve stops it.

**Cause (not settled).** At ss and 125 C the 0.169 V swing leaves about 0.145 V a side at the clock
gates (vb 1.236 V, tail node 0.40 V): the clock pairs do not steer their 260 uA fully, and the
master's three-high swallow path (D, modin, p) does not win against the G = 1 side, as in the
note "cml23: divide-by-3 erratic at ss with the tank's 0.22 V swing" (which was mended at 0.18 V
and up). The blocks bench's div part, where modin is a one-period pulse from the TSPC cells, read
no wrong period at ss with the same tank (a run of 23 December, 23:03, on another worktree):
why the held modin fails where the pulsed one passes is not found. The same div deck (moduli
16, 31, 20, 27 at fmin, 2.248 GHz, at ss; scratch copy in /tmp/lay/dbg3) with the extracted cml23
of 3b6445b in place of the schematic counts every held modulus right, but the period that spans
the first two changes of p reads 28.04 and 23.11 input periods (neither modulus) where the
schematic reads 30.98 and 20.01: not judged here (the div part counts a period under new p only
when it starts 1 ns after the change), and worth the blocks bench at ss on the extracted cell.

**Fix.** None yet: cml23's sizes are outside the layout's remit (its schematic fails the row as
well). The row stands in signoff/pending as cml23:spec:cml23_fmax at ss.
