# logic: lock_det's up and dn had no port on the top level

**What failed.** lavssc_ctrl takes the PFD's up and dn (lock_det flops up on refd and dn on divd),
but subckt pll brought out refd and divd and not up or dn: they were nets between Xpfd and Xcp
alone. A chip built from pll and lavssc_ctrl had two logic inputs with no source. Tied low, every
reference cycle reads clean, so lock is claimed on the div count alone and loss of lock is never
seen. The logic bench's port check (row ctrl_ports_wired) read 2 ports at commit d2a5183
(`signoff sim signoff/lavssc.toml logic`: up, no pll port upl; dn, no pll port dnl).

**Why no bench saw it.** The model drives lavssc_ctrl's up and dn from its own real-number PFD, and
the transistor loop bench runs the MASH alone under d_cosim, not lock_det; nothing compared the
logic's ports with pll's.

**Fix.** The PFD gives up and dn to the logic through two small buffers (pfd_tap: a minimum
inverter, then pfd_inv into the wire), so that the 20 fF wire to the logic and its flop load the
tap, not the pump's switch drive. The taps start from the flops' q (qu, qd), ahead of the output
drivers, which feed up and upb alike. pll brings them out as upl and dnl with 20 fF of wire each,
as refd and divd. The pump bench prints the taps' edges against up's and dn's and the lock
detector's window from them (row pfd_ld_window); the logic bench's row ctrl_ports_wired holds the
wiring and reads 0 with the fix.

**Attempts.** The pump bench at each corner (`signoff sim signoff/lavssc.toml pump --corner
NAME`, on the working tree over d2a5183, this session's design runs), against the same bench on
72db7a0, before the taps:

| | cp_linearity tt / ss / ff, % | pfd_zero_charge tt, ps | window on coincident edges, tt / ss / ff, ns |
|---|---|---|---|
| before the taps (72db7a0) | 2.162 / 3.875 / 0.739 | +3.367 | (no taps) |
| taps on up and dn, a dummy tap on upb and dnb | 2.227 / 4.014 / 0.882 | +3.953 | 1.066 / 1.742 / 0.634 |
| taps on qu and qd (kept) | 2.295 / 4.077 / 0.783 | +3.490 | 1.157 / 1.860 / 0.706 |
| control: taps in, their inputs on vss | 2.179 / 4.136 / (not run) | +3.367 | (no signal) |

Every other row of the bench holds where it held, within 3 ps on pfd_reset and 0.6 ps on
pfd_zero_charge. The first taps, on up and dn, put 4 fF more on the pump's switch drive and moved
pfd_zero_charge by 0.6 ps at tt and the ff window down to 0.634 ns; the taps on q leave that
drive's load as it was, and give the wider window. cp_linearity (a listed miss at tt and ss)
moves by 0.04 to 0.20 % with either; the control, whose taps load nothing, moves it by 0.02 and
0.26 %: the figure's own spread from a changed netlist, which the deck's stated charge accuracy
(0.15 fC, 0.16 % of Icp x 0.5 ns at tt) also bounds. The control's figures were read from its
linearity decks' logs by the bench's own fit (parts/pump.py lin_level); its PFD deck stopped on
the taps' measures, which a tap with no signal cannot give.

**The taps swallow a short overlap.** With the PFD reset fault planted (tests/faults:
pfd_reset_no_delay, an overlap of about 120 ps at tt) the pump bench stopped at tt: on coincident
edges upl and dnl never crossed vdd/2, the pump_pfd deck's tap measures failed, and with them the
deck, so pfd_reset read no value (`signoff sim ... pump --corner tt_025C_1v80` on a patched copy).
At ss the kept taps already shorten the pulse from 234 to 151 ps (their minimum first stage
delays the rise by 90 ps, the fall by 6). A swallowed overlap is right for the lock detector (the
cycle is clean), so the taps stay; the bench measures them on two cycles more, div 300 ps late and
then 300 ps early, and the window as that lag (lead) plus refd's rise less upl's fall (divd's less
dnl's). With it the fault's deck ends and pfd_reset reads 119 ps, which the row catches; the
window reads 1.136 / 1.811 / 0.704 ns at tt / ss / ff (the coincident-edge figures were 1.157 /
1.860 / 0.706; bench run-time record, "Design runs after CI run 21").
