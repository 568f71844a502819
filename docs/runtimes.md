# Bench run times

What each bench took at each corner, wall time, from the run folders' file times and the loop
bench's own loop_pre_minutes and loop_sim_minutes. Times are records, never gates (DR-10). Every
run shares the machine's 8 cores with the others: signoff runs both benches at all three corners
side by side, and each blocks run holds two ngspice processes at a time.

## CI run 1: clean clone of commit a608c19, started 22:34 (stopped at 23:16)

| bench | corner | time | what it covered |
|---|---|---|---|
| blocks | tt_025C_1v80 | 24 min | VCO (11 decks), divider, bias, cal hold, band drift: complete |
| blocks | ss_125C_1v71 | 24 min | complete |
| blocks | ff_n40C_1v89 | over 40 min, stopped | VCO done in 9 min; the divider's static deck of moduli 19, 28, 23 and 24 alone ran over 27 CPU minutes at ff (30 minutes in the divider's own design run): the blocks time-out was raised from 60 to 120 minutes |
| loop | tt_025C_1v80 | 15 min to the settling run (VCO part and two first runs of 60 ns: the VCO ran 8.5 MHz above its bench table in the loop, so the preset moved from 0.7665 to 0.6831 V), then 21 min of settling run with trap until it stopped at 604 ns (failure note "loop: trap integration collapsed on the varactor model") |
| loop | ss_125C_1v71 | 12 min | stopped at the first run's start window (failure note "loop: the first run's window was too short at ss") |
| loop | ff_n40C_1v89 | 17 min to the settling run; stopped with the CI run | |

The all-transistor settling run covers about 29 ns of loop time a minute at tt with trap on the
shared machine (604 ns in 21 min), against 2.0 us needed to settle: about 70 minutes a corner,
past the 25 minutes of DR-10. The two-run form of the architecture (behavioural VCO and MMD
fitted at the corner for the settling run, ten transistor cycles from lock) therefore comes with
the corners. A settling run on the behavioural twins with the real filter takes 1.5 to 4 minutes
(design runs of the loop part at tt, ss and ff).

## CI run 2: clean clone of commit 5c683a3 (gear in the loop deck, blocks time-out 120 minutes), 23:16 to 00:34

Ended SIGNOFF OPEN (spec check 4111 s); `make test` and .ci/run ended green.

| bench | corner | time | what it covered |
|---|---|---|---|
| blocks | tt_025C_1v80 | 24 min | complete |
| blocks | ss_125C_1v71 | 23 min | complete |
| blocks | ff_n40C_1v89 | 58 min | complete; the divider's deck of moduli 19, 28, 23 and 24 alone ran about 30 minutes, as in CI run 1 |
| loop | ss_125C_1v71 | 18 min | VCO part, two first runs of 90 ns (4 min each with gear), then the settling run stopped at 42.9 ns (failure note "loop: trap integration collapsed on the varactor model") |
| loop | tt_025C_1v80 | 55 min | 20 min to the settling run, then 35 min of gear until it stopped at 603.9 ns (16 to 17 ns of loop time a minute), on the same ref edge as CI run 1 |
| loop | ff_n40C_1v89 | 77 min | 22 min to the settling run, then 55 min of gear until it stopped at 604.1 ns, again on the 61st rising edge of ref |

## Design runs of the repaired cells: commit 6a3518d, 04:52 to 05:28 (22 December)

`signoff sim signoff/lavssc.toml blocks --corner NAME` from a clone of commit 6a3518d (the cells of
631795d: junctions on every MOS, the MIM C3; the bench with one queue of LAVSSC_JOBS = 2 runs for
the whole bench), one corner after the other, each with two ngspice at a time. The machine's 8
cores were shared with two to four ngspice of other design runs (loop benches, lock-full). Times
from signoff's start to the bench's last line; deck-minutes is the sum of every deck's own run
time (its .sp written to its .log written).

| bench | corner | time | deck-minutes | what it covered |
|---|---|---|---|---|
| blocks | tt_025C_1v80 | 10.6 min | 20.6 | complete: VCO 8 sweeps and 3 varactor-load decks (7.6), divider 13 decks (4.5), bias 6 (0.7), cal hold 3 (4.6), drift 4 (3.1) |
| blocks | ss_125C_1v71 | 10.3 min | 19.8 | complete: VCO 7.5, divider 3.9, bias 0.7, cal 4.3, drift 4 decks 3.5 |
| blocks | ff_n40C_1v89 | 12.8 min | 24.2 | complete: VCO 7.5, divider 4.5 (the deck of moduli 19, 28, 23, 24: 31 s), bias 0.9, cal 6.1, drift 5 decks 5.2 |

What changed the time. The ff divider deck of moduli 19, 28, 23 and 24 (30 minutes in CI runs 1
and 2) spent 276 of its 309 s in ngspice's operating-point fallbacks (gmin and source stepping,
then the transient operating point) with p = 0011; its transient took 33 s (failure note
"div: the ff static deck ... spent 90 % of its time on the operating point"). Every divider deck
now starts from p = 0: 31 s. The decks of the whole bench share one queue of two runs, the longest
queued deck first; the divider's phase deck no longer holds a run idle, and the decks of bias, cal
and the drift's first round, which need nothing from the parts before them, fill the runs that the
divider's last decks leave free. The two runs were busy for 94 to 97 % of each corner's span, so a
corner's time is now about half its deck-minutes. A design run of the same bench with the queue but
without those two changes took 11.5 min at tt (04:24 to 04:36).

In CI. The blocks bench took 24 min at tt in CI run 2, and about 12 on this machine with the
bench of then: if CI runs a deck about twice as slowly as here (three blocks corners at two runs
and three loop benches on 8 cores), the blocks bench takes about 20 min at tt and ss and 25 at ff
there, against 24, 23 and 58. Under 15 minutes a corner needs under about 15 deck-minutes here
at two runs; what is left is the VCO's eight sweeps (7.5, set by the VCO check's holds and
windows), the cal hold's three 3 us decks (4.3 to 6.1, set by its 2 us window) and the divider
(4 to 4.5, its checks). LAVSSC_JOBS stays at 2: two runs per corner already take six of the
five cores that the blocks bench has beside the loop bench.

## Design runs of the loop bench: commit f69a228 (C3 = 2.4 pF), 05:29 to 06:18 (22 December)

`signoff sim signoff/lavssc.toml loop --corner NAME` from three clones of that commit, the three
corners side by side, with `make lock-full` in a fourth clone beside them (six to eight ngspice at
a time on the 8 cores). Every settling run is on transistors (FORM in benches/parts/loop.py).

| bench | corner | whole bench | VCO part | settling run: first runs + run | ten cycles: first runs + run | result |
|---|---|---|---|---|---|---|
| loop | tt_025C_1v80 | 42 min | 4 min | 2.3 + 26.1 min | 5.3 + 4.4 min | locked; 7.83 ps; counts right over 22-25; sign 10 of 10 judged and right, gain 180.7 uA; 15.43 mW |
| loop | ss_125C_1v71 | 38 min | 4 min | 2.2 + 24.5 min | 3.2 + 3.7 min | locked; 11.69 ps; counts right over 22-25; sign 10 of 10, gain 148.6 uA; 14.04 mW |
| loop | ff_n40C_1v89 | 49 min | 4 min | 2.6 + 27.1 min | 7.0 + 7.7 min (CI run 3 had started beside it: 12 more ngspice) | locked; 8.11 ps; counts right over 22-25; sign 10 of 10, gain 220.9 uA; 17.44 mW |

Why every corner keeps the all-transistor settling run: it took 24.5 to 27 minutes a corner here
beside five to seven other runs, under the 30 minutes at which the architecture's two-run form takes
over; CI run 3's times are below. The first runs of the ten cycles are two at most corners (the
output buffer on the tank moves the VCO 2 to 7 MHz against the settling run's deck, and the first
correction by the table's Kvco lands within 1 MHz).

Earlier, on the same cells with C3 = 1.8 pF, R3 1.8 k and C2 2.0 pF (commit 6519829 for the loop
bench, cca355a for `make lock-full`): the tt loop bench's settling run ran 25.1 minutes and locked within
8.0 ps, and `make lock-full` at tt ran its settling run in 52.9 minutes and locked within 7.37 ps,
drawing 15.52 mW (both design runs, 04:24 to 05:30, beside four to six other runs).

## make lock-full: commit f69a228, 05:29 to 06:40 (22 December)

`make lock-full` in a clone of commit f69a228, beside the three loop benches above and then CI
run 3 (six to fourteen ngspice on the 8 cores). The whole of pll.spice on transistors at
tt_025C_1v80, the output path in, spread off (N = 24), from the preset with div 0.5 ns early.

| run | time | result |
|---|---|---|
| VCO part and first runs | 4 min + 5.4 min (two first runs) | preset moved from 0.7665 to 0.7790 V (the VCO in the deck 1.3 MHz low) |
| settling run, 2.05 us | 61.7 min | locked: full_phase_err_ps 7.54 over the last 20 reference cycles, full_power_mw 15.52 over the last ten, vctrl at 0.7956 V |

Its lock transient is docs/plots/full_tt_025C_1v80.png. On the cells before C3 grew to 2.4 pF
(commit cca355a) the same target ran 52.9 minutes and locked within 7.37 ps at 15.52 mW.

## CI run 3: clean clone of commit 84bfe0b, empty HOME, 06:14 to 07:04 (22 December)

`bash .ci/run` with CI=true, no standard input, ../shared beside the clone: rc 0 in 2,982 s
(49.7 minutes), SIGNOFF OPEN (spec 2,961 s; 14 of 32 items passed, every open one in
signoff/pending). `make lock-full` of another clone ran beside it until 06:40 (one more ngspice).
The benches' start at 06:15:05; each bench's end from its command.log.

| bench | corner | whole bench | parts |
|---|---|---|---|
| blocks | tt_025C_1v80 | 15.7 min | complete |
| blocks | ss_125C_1v71 | 15.5 min | complete |
| blocks | ff_n40C_1v89 | 17.1 min | complete |
| loop | tt_025C_1v80 | 42.9 min | VCO part and first runs 10.8 min (twelve to fourteen ngspice on the 8 cores while the blocks benches ran); settling run 23.7; ten cycles 4.3 + 4.0 |
| loop | ss_125C_1v71 | 40.4 min | settling run 23.5; ten cycles 3.2 + 3.0 |
| loop | ff_n40C_1v89 | 49.4 min | settling run 26.5; ten cycles 6.6 (two first runs) + 5.3 |

The settling run on transistors took 23.5 to 26.5 minutes a corner in CI, under the 30 minutes at
which the two-run form would take over: FORM in benches/parts/loop.py keeps "transistors" at every
corner. Over the aims: the blocks bench is 0.5 to 2.1 minutes over its 15 a corner, and the ff loop
bench 4.4 minutes over its 45, both while the three loop benches' VCO parts ran beside the
blocks benches (fourteen ngspice on 8 cores for the first ten minutes). The commit after this run
("Loop bench: its VCO part runs the eight tuning sweeps alone") drops three of the loop bench's
eleven VCO decks (the swing, power and varactor-load decks, which the blocks bench judges), for
about two minutes less on every bench in that first phase; CI run 4 shows its times.

## CI run 4: clean clone of commit 0038a5a, empty HOME, 07:17 to 08:02 (22 December)

`bash .ci/run` as in CI run 3, on the commit whose loop bench runs only the VCO's eight tuning
sweeps: rc 0 in 2,695 s (44.9 minutes), SIGNOFF OPEN (spec 2,675 s; 14 of 32 items passed, every
open one in signoff/pending), nothing else running beside it. Benches start at 07:18:06.

| bench | corner | whole bench | settling run |
|---|---|---|---|
| blocks | tt_025C_1v80 | 13.5 min | |
| blocks | ss_125C_1v71 | 13.7 min | |
| blocks | ff_n40C_1v89 | 15.0 min | |
| loop | tt_025C_1v80 | 40.8 min | 25.5 min |
| loop | ss_125C_1v71 | 38.0 min | 24.1 min |
| loop | ff_n40C_1v89 | 44.6 min | 26.9 min |

Every loop figure equals CI run 3's (locked at every corner; 7.83 / 11.69 / 8.11 ps; 15.43 mW at
tt). The blocks and loop benches are within their aims of 15 and 45 minutes a corner, and the
whole run under 60; every settling run under 30 minutes, so every corner keeps the
all-transistor form.

## Design runs of the pump bench and the margin part (22 December, afternoon)

| bench or part | corner | time | deck-minutes | run |
|---|---|---|---|---|
| pump | tt_025C_1v80 | 1 min 40 s at two ngspice | about 3.1 | benches/dev.sh at commit 725ab73 |
| pump | ss_125C_1v71 | about the same | about 3.1 | the same |
| pump | ff_n40C_1v89 | about 2 min | not recorded | `signoff sim signoff/lavssc.toml pump --corner ff_n40C_1v89` at 125da83 |
| blocks, margin part alone | tt, ss, ff | about 1 min each at two ngspice | about 2 | benches/dev.sh at 62ba457 |

A first cut of the VCO decks loaded by the real cml23 and cml2cmos (not merged) took 115 s a band
deck against 47 s with capacitor loads, about 17 deck-minutes for the VCO part a corner: with it
the blocks bench would pass its 15-minute aim, and the loop bench's table would take 6 to 7
minutes more (estimated from those decks, not run).

## CI run 5: clean clone of commit 447d1f9, empty HOME, 15:44 to 16:31 (22 December)

`bash .ci/run` as in CI run 4, on the commit with the pump bench, the margin part and the R-3 rows:
rc 0, SIGNOFF OPEN (spec 2,833 s, 47.2 minutes; 27 of 52 items passed, every open one in
signoff/pending). The per-bench times of this run were not recorded: its run folder was on a
machine that the next session did not get back, and nothing here reconstructs them. The landing
of the same commit (stop 13) ran CI in 2,779 s. The next CI run's table below gives every bench
at every corner.
## Design runs of the loaded VCO part and the output buffer part (22 December, evening)

`benches/dev.sh CORNER build/runs/CORNER_3 python3 benches/bench.py part vco buf` at commit e279808,
LAVSSC_JOBS=2, one corner after the other, the machine shared with other helpers' runs. Deck times
from the run folders' file times (deck file written, log written).

| part | corner | wall, two ngspice | sum of deck times | decks |
|---|---|---|---|---|
| vco | tt_025C_1v80 | 5.7 min with buf | 601 s (10.0 deck-minutes) | 8 band decks 54-59 s, 3 varactor-load decks 51-52 s |
| vco | ss_125C_1v71 | 5.6 min with buf | 593 s (9.9) | band 52-59 s, load 47-49 s |
| vco | ff_n40C_1v89 | 5.8 min with buf | 618 s (10.3) | band 59-61 s, load 46-48 s |
| buf | each corner | in the above | 30-33 s | 4 decks of 22 ns, 7-9 s each |

For comparison, the capacitor-loaded VCO part of commit 8ca643d in the same conditions (a git
worktree, benches/dev.sh, LAVSSC_JOBS=2): 434 / 412 / 460 deck-seconds at tt / ss / ff, 3.8 /
3.6 / 4.1 minutes of wall (band decks 354 / 337 / 375 s against 447 / 449 / 477 s now). The
blocks bench's VCO part thus grows by 2.6-3.0 deck-minutes a corner, and with the buf part by
about 1.7-2.0 minutes of wall at two ngspice; the loop bench's table (the eight band decks alone)
by 1.5-1.9 deck-minutes, under a minute of wall. A first cut with the loads at the former timing took 115 s a
band deck (above), about 17 deck-minutes.

Where the time came from (scratch decks at tt, band 7, vctrl 0.4 and 1.3 V, 210 ns each): the
capacitor stand-ins 16 s; cml23 + its cml2cmos + the output cml2cmos with the corrector's input as
15 fF, 34 s; the same with the whole corrector, 62 s; the whole mmd (p = 1000) with the whole
corrector, 96 s; all four loaded forms gave the same frequencies to 10 kHz. The decks carry the
second form. Then the timing: the varactor gates' settling, measured with 120-250 ns holds (a
0.1 V step leaves 18 % of its frequency change, decaying with about 35 ns), allowed 22 ns holds
with 15 periods counted in the last 8 ns, two climbing steps in place of the long first level
(100 ns start-up instead of 150), and varactor-load decks of 305 ns instead of 405 with the
start-up drift extrapolated as a decay (failure note "vco: the varactor-load decks read 22 %
high when their step came 100 ns earlier"). The price: the table reads the settled curve 2.0-2.6
MHz low at tt (about 23 mV of vctrl late, alike at every level), against about 0.5 MHz before;
the first segment's slope is 3.5 % shallow instead of about 7 %.

The drift part builds its decks with vco.band_deck, so it now carries the same loads and timing:
`benches/dev.sh tt build/runs/drift_tt python3 benches/bench.py part drift` at commit e279808
ran its 4 decks (14 levels, 408 ns each) in 55-58 s each, 226 deck-seconds, 1.9 minutes of wall;
drift_vctrl_min_v / max_v 0.889 / 1.069 V (0.907 / 1.08 V in CI run 3). Not run at ss and ff.
## Design runs of the divider fed through the tank and of its mismatch bench (22 December, evening)

The div part of the blocks bench (benches/parts/div.py) alone, through benches/dev.sh at two
ngspice, commit 3b42648, with a stand-in prev["vco"] from a script outside the repository: the
swing and Rp of the last session given in the helper's brief (0.269 / 0.175 / 0.343 V, 231 / 194 /
268 ohm at tt / ss / ff), the tank common mode from a VCO mid-band deck of this session (0.7085 /
0.759 / 0.652 V) and fmin / fmax from the README's CI run 3. Other helpers' runs shared the
machine. Deck-minutes are the sum of each deck's time from its deck file to its log.

| part or bench | corner | wall | deck-minutes | of which at fmin / at 1.05 x fmax |
|---|---|---|---|---|
| blocks, div part alone (16 decks) | tt_025C_1v80 | 3.6 min | 7.21 | 2.94 / 4.28 |
| blocks, div part alone | ss_125C_1v71 | 3.6 min | 7.21 | 2.99 / 4.21 |
| blocks, div part alone | ff_n40C_1v89 | 3.8 min | 7.60 | 3.11 / 4.49 |
| divmm, 10 samples (3 decks each) | tt_025C_1v80 | 6.6 min at -j 2, one ngspice a sample | 1.23 to 1.38 a sample, 13.1 in all | |

`signoff sim signoff/lavssc.toml divmm --corner tt_025C_1v80 --samples 10 -j 2` with
LAVSSC_JOBS=1, commit 3b42648. The div part cost about 4.5 deck-minutes a corner with its ideal
sines (13 decks); fed through the tank it costs 7.2 to 7.6: the top's 4.2-4.5 (one MASH deck at
0.4 ns in place of two, the output buffer on the tank adding about a fifth to every deck) and
2.9-3.1 more for the second frequency (its phase deck, the sixteen static moduli at the shortest
plan that still checks three periods a segment, and the MASH deck). About 1.5 minutes more of
wall a corner for the blocks bench at two runs.

## CI run 6: clean clone of commit 458ccbb, empty HOME, 20:25 to 21:33 (22 December)

`bash .ci/run` as in CI run 4, on the commit with this session's merges (the VCO's decks on the
tank's real loads, the output buffer part, the divider through the tank at fmin and 1.05 x fmax,
the divmm bench, the PFD's new reset delay, the held dump node, cml2cmos_hi, the corrector's
integrator on a 10 uA tail, six varactor groups): rc 2, SIGNOFF FAIL, spec 3,895 s (64.9
minutes), 31 of 55 items passed, the fault pfd_reset_no_delay caught (186 s). What failed and is
not on the pending list: the loop bench at ff_n40C_1v89 stopped in the ten cycles' first run
(its operating point failed, then the varactor model's cosh overflowed), so loop_lock,
loop_phase_error, loop_count and loop_sign have no ff value; and phase_err_ps read 30.32 at tt and
27.79 at ss against 20 (failure note "loop: CI run 6, the ff cycles deck's operating point and a
30 ps phase error"). A pump helper's design run beside it held one more ngspice for the whole run.

| bench | corner | whole bench | parts |
|---|---|---|---|
| blocks | tt_025C_1v80 | 34.0 min | complete |
| blocks | ss_125C_1v71 | 33.7 min | complete |
| blocks | ff_n40C_1v89 | 37.0 min | complete |
| pump | tt / ss / ff | 9.9 / 9.4 / 8.6 min | complete; ff started at 20:35 when a pool place came free |
| divmm | tt, 10 samples | 1.3 to 2.4 min a sample, 20:35 to 20:49 | 0 wrong periods in every sample |
| loop | tt_025C_1v80 | 64.9 min | VCO part 14.8 min, settling run's first runs 6.6, settling run 34.7, ten cycles 4.8 + 4.2 |
| loop | ss_125C_1v71 | 59.6 min | settling run's first runs 5.8, settling run 32.8, ten cycles 3.3 + 3.5 |
| loop | ff_n40C_1v89 | 63.3 min, stopped | settling run to 21:27, then the ten cycles' first run failed at its operating point |

Why it took 65 minutes against 47 in CI run 5: for the first 35 minutes signoff's pool held eight
bench runs (three blocks, three loop, two pump, then pump ff and the divmm samples), each with two
ngspice: sixteen on 8 cores. The blocks bench's deck-minutes grew by about 7 a corner (the VCO's
loaded decks, the divider at two frequencies, the buffer part), the pump bench's linearity decks
doubled (chgtol 1e-16 and the offsets of 1 and 3 ps), and the divmm samples added about 17
deck-minutes; the loop bench's VCO part, on the critical path, took 14.8 minutes against about 4
alone, so its settling run started at 20:47, 21 minutes in. To be mended before the next CI run:
the benches off the critical path (blocks, pump, divmm) run at a lower priority or at one ngspice
each, so that the loop bench's first phase keeps its cores.

## Design runs of the loop bench after CI run 6 (23 December, 00:39 to 01:44)

`signoff sim signoff/lavssc.toml loop --corner NAME` from three clones, the corners side by side, with
`signoff sim ... blocks --corner tt_025C_1v80` beside them at first (commits af3f74d to 3f17049:
the settling run on the twins at every corner, the ten cycles from a node file). The first two tries
stopped on the bench's own faults (the node file's path lowercased by ngspice; a run killed by
mistake); the third, on commit f2074c9, ran to its end at ss: locked, phase_err_ps 9.83, count_ok 1,
sign_ok 1 (gain 150.9 uA), 12.28 mW; its tt run was stopped in the ten cycles' last deck, and at ff
the operating-point deck ran over 7 minutes with only the buffer's inputs unbalanced, which commit
3f17049 mends (the divider's as well: 20 s in a scratch run of that deck). Times at three to four
ngspice on the 8 cores: VCO part (eight sweeps and the mid-band deck) 6 min, settling run on the
twins 13 min, ten cycles 8-10 min. The blocks bench at tt ran in 21 minutes niced beside them, every
row met.

## CI run 7: clean clone of commit 3f17049, empty HOME, 01:44 to 02:24 (23 December)

`bash .ci/run` as in CI run 4: rc 2, SIGNOFF FAIL, spec 2,143 s (35.7 minutes), 28 of 55 items
passed. What failed and is not pending: the pump bench at tt_025C_1v80 stopped at its 10-minute
time-out (niced, beside sixteen other ngspice; 9.6 and 8.2 minutes at ss and ff), so its eight rows
had no tt value and the fault pfd_reset_no_delay could not be judged (its row failed without the
fault too). Commit 0356fd8 sets the pump bench's time-out to 30 minutes. Every loop row was met at
every corner. Two helpers' runs of the next issue (Verilator and Icarus builds under nice 19) shared
the machine.

| bench | corner | whole bench | parts |
|---|---|---|---|
| blocks | tt_025C_1v80 | 31.7 min | complete, niced |
| blocks | ss_125C_1v71 | 31.0 min | complete, niced |
| blocks | ff_n40C_1v89 | 35.7 min | complete, niced |
| pump | tt / ss / ff | stopped at 10 / 9.6 / 8.2 min | ff started at 01:54 when a pool place came free |
| divmm | tt, 10 samples | 01:45 to 02:08 | 0 wrong periods in every sample |
| loop | tt_025C_1v80 | 28.2 min | VCO part to 01:54, settling run (twins) 13.6, ten cycles 2.9 (one first run) + 5.0 |
| loop | ss_125C_1v71 | 27.0 min | settling run 13.2, ten cycles 4.0 (two first runs) + 3.2 |
| loop | ff_n40C_1v89 | 34.5 min | settling run 13.7, ten cycles 7.4 (two first runs) + 5.5 |

The loop bench, on the critical path in CI run 6 (65 minutes), now takes 27 to 35: the settling run
on the twins takes 13 to 14 minutes instead of 33 to 40 on transistors, and the ten cycles' decks
no longer spend minutes in their operating point. The whole spec check took 36 minutes against 65.

## CI run 8: clean clone of commit 0356fd8, empty HOME, 02:38 to 03:19 (23 December)

`bash .ci/run` as in CI run 4, on the commit with the pump bench's 30-minute time-out and the
logic's RTL (not yet run by any bench): rc 0 in 40.3 minutes, SIGNOFF OPEN (spec 2,212 s, 36.9
minutes; 36 of 55 items passed, every open one in signoff/pending; the fault pfd_reset_no_delay
caught in 192 s). A helper's Verilator and ngspice runs of the next issue (nice 19, one at a time)
shared the machine.

| bench | corner | whole bench | parts |
|---|---|---|---|
| blocks | tt_025C_1v80 | 32.8 min | complete, niced |
| blocks | ss_125C_1v71 | 32.3 min | complete, niced |
| blocks | ff_n40C_1v89 | 36.8 min | complete, niced |
| pump | tt / ss / ff | 11.1 / 10.8 / 6.9 min | ff started at 02:49 when a pool place came free |
| divmm | tt, 10 samples | 02:38 to 03:02 | 0 wrong periods in every sample |
| loop | tt_025C_1v80 | 27.8 min | settling run (twins) 12.3, ten cycles 2.9 (one first run) + 5.5 |
| loop | ss_125C_1v71 | 26.5 min | settling run 12.1, ten cycles 3.9 (two first runs) + 3.5 |
| loop | ff_n40C_1v89 | 33.7 min | settling run 12.8, ten cycles 7.4 (two first runs) + 5.5 |

The blocks bench at ff (36.8 minutes, niced) now ends the spec check, three minutes after the loop
bench at ff.

## CI run 9: clean clone of commit 7aae768, empty HOME, 03:29 to 04:14 (23 December)

`bash .ci/run` as in CI run 8, on the commit that adds CI run 8's docs and plots and the lock
detector's listed miss to signoff/pending: rc 0 in 44.6 minutes, SIGNOFF OPEN (spec 2,420 s, 40.3
minutes; 36 of 55 items passed, every open one in signoff/pending; the fault pfd_reset_no_delay
caught in 241 s). The loop figures equal CI run 8's (phase_err_ps 14.37 / 9.83 / 13.25, locked at
every corner). A helper's model runs (Verilator, one ngspice, nice 19) shared the machine until
about 04:05; per-bench times of this run were not tabulated.

## CI run 10: clean clone of commit 97e5a16, empty HOME, 04:37 to 05:25 (23 December)

`bash .ci/run` as in CI run 9, on the commit whose bench code shares the varactor-load checks and
swaps the operating-point deck's tank loads in pll_text (deck texts unchanged) and whose pending
reasons name what of the logic is built: rc 0 in 48 minutes, SIGNOFF OPEN (spec 2,510 s, 41.8
minutes; 36 of 55 items passed, every open one in signoff/pending; the fault pfd_reset_no_delay
caught in 192 s). The machine's only load. Loop figures as in CI runs 8 and 9 (locked at every
corner, phase_err_ps 14.37 / 9.83 / 13.25, 15.52 mW at tt).

| bench | corner | whole bench | parts |
|---|---|---|---|
| blocks | tt_025C_1v80 | 37.5 min | niced, two ngspice: VCO part 23.3 min (its band decks 3.3 to 6.2 minutes each beside the loop benches, under 1 alone), buf and divider 7.2, cal 4.3, bias, drift and margin 2.3 |
| blocks | ss_125C_1v71 | 37.2 min | niced, two ngspice |
| blocks | ff_n40C_1v89 | 41.8 min | niced, two ngspice; it ends the spec check |
| loop | tt / ss / ff | 26.3 / 24.2 / 32.8 min | |
| pump | tt / ss / ff | 11.9 / 11.3 / 11.4 min | niced |
| divmm | tt, 10 samples | 1.4 to 3.6 min a sample | 0 wrong periods in every sample |

From 28 minutes on, once the loop benches had ended, the three blocks benches ran alone on six of
the 8 cores for their last 10 to 14 minutes; the blocks bench now runs four ngspice at once
(benches/bench.py, JOBS).

## CI run 11: clean clone of commit 9934feb, empty HOME, 05:46 to 06:29 (23 December), stopped

`bash .ci/run` on the commit with the logic bench, the model's rows and the two new faults, and
the blocks bench at four ngspice. Stopped by hand: at 06:18 the pump bench at tt had reached its
30-minute time-out with its linearity decks unfinished (its hold decks took 2 minutes, then
nothing ended), so its rows would have failed. The first stop at 06:18 ended the CI script but
missed its bench processes, which ran on until 06:29 beside a first start of CI run 12 (that start
was stopped too, and CI run 12 started again at 06:30 on a quiet machine). The cause, found at 06:50 in CI run 12: the helpers'
design runs (nice 19) each ran in a session of their own, and the kernel's autogroups gave each
session's group the weight of the whole CI's, so that six helpers took most of the 8 cores and
the CI's nice 0 runs got 10 to 15 % of a core each (top, 06:50); besides, the pump bench was
niced as the blocks bench, whose twelve runs a corner now shared what the loop benches left.
From 06:51 the helpers' groups run at autogroup nice 19 and sched_autogroup_enabled is 0. The logic bench ended in its first minutes: failures
0, cal_fail_flagged 1, reset_x_outputs 0, one listed miss. The pump bench now runs at the loop's
priority with a 60-minute safety time-out.

## CI run 12: clean clone of commit 97dc282, empty HOME, 06:30 to 07:56 (23 December)

`bash .ci/run` on the commit with the logic bench, the model's rows, the faults
band_search_reversed and pump_mirror_slip, the blocks bench at four ngspice and the pump bench at
the loop's priority: rc 0 in 86 minutes, SIGNOFF OPEN (spec 3,553 s, 59.2 minutes; 44 of 55 items
passed, every open one in signoff/pending; faults 1,594 s, 26.6 minutes, all three caught:
band_search_reversed by logic_failures with 51 failed checks, pfd_reset_no_delay by pfd_reset at
96.8 to 162.7 ps, pump_mirror_slip by loop_bw at 0.494 to 0.590 MHz). Not a clean time: until
06:51 six helpers' design runs held most of the machine through the kernel's autogroups (CI run
11's note), so the spec check's first 21 minutes ran on a fraction of the cores.

| bench | corner | whole bench | note |
|---|---|---|---|
| blocks | tt / ss / ff | 58.5 / 58.6 / 59.2 min | niced, four ngspice; the model part at its end |
| loop | tt / ss / ff | 49.4 / 46.6 / 58.0 min | |
| pump | tt / ss / ff | 24.3 / 18.0 / 3.5 min | ff started after the autogroups were mended |
| logic | (no corners) | 5.3 min | 1 minute alone (design runs) |
| divmm | tt, 10 samples | 3.1 to 4.5 min a sample, 06:54 to 07:15 | 0 wrong periods in every sample |

The faults run four benches at a time: the blocks bench's three reruns under pump_mirror_slip
(about 12 minutes each at four ngspice) ran two and then one, beside the pump bench's three under
pfd_reset_no_delay and the logic bench's one, so the fault check took 26.6 minutes, longer than
any bench. On a quiet machine the spec check took 41.8 minutes in CI run 10; with the model part
(about 2 minutes a corner) and the fault check, CI now needs about 75 minutes: over the 60 that
CI aims under. To cut: the blocks bench's own length (its VCO part's eleven decks and the cal
part's three 3 us decks are most of it), since the loop_bw fault must rerun it at all three
corners.

## Design runs of the flow bench (23 December, morning)

The logic through the stock ORFS flow on sky130hd (flow/run.sh, two OpenROAD threads), the bench
`flow` alone: `nice -n 19 signoff sim signoff/lavssc.toml flow` at commit 4b6fb88 took 16.1
minutes beside other design runs (load 10 to 16), detailed routing 541 s of it (an antenna repair
and a re-route included), global routing 244 s, the rest about 2 minutes; the same bench in its
own run folder at ab22abc took 13.7 minutes (18.5 CPU minutes), and a first whole run 9.4. A run
at nice 19 under a load of 30 stopped at its 45-minute time-out then (4.5 CPU minutes); the
time-out is now 60 minutes. Figures at 4b6fb88: setup slack -1.239 ns at slow (ss_100C_1v60),
+0.387 at fast; hold slack 0.281 / 0.094 ns; no route violation; 2,385 cells after synthesis
(408 flip-flops), cell area 29,625 um2 on a 239 x 239 um die. The results of its route are the same
from run to run (the routed layout's checksum equal).

## CI run 13: clean clone of commit c234dd7, empty HOME, 07:59 to 08:59 (23 December)

`bash .ci/run` on the commit of CI run 12 with the flow bench merged (the logic through the
stock ORFS flow) and the pump mirror fault moved first: rc 0 in 60.9 minutes, SIGNOFF OPEN (spec
2,081 s, 34.7 minutes; 46 of 55 items passed, every open one in signoff/pending; faults 1,554 s,
25.9 minutes, all three caught as in CI run 12). Five helpers' design runs shared the machine at
nice 19, their autogroups at nice 19 (CI run 11's note), so the CI held nearly all of the cores.

| bench | corner | whole bench | note |
|---|---|---|---|
| blocks | tt / ss / ff | 33.7 / 33.7 / 34.7 min | niced, four ngspice; ends the spec check |
| loop | tt / ss / ff | 24.9 / 23.1 / 30.9 min | |
| pump | tt / ss / ff | 4.0 / 3.4 / 3.2 min | at the loop's priority |
| logic | (no corners) | 1.1 min | |
| flow | (no corners) | 11.8 min | two OpenROAD threads; flow_minutes 11.7 |
| divmm | tt, 10 samples | 2.2 to 3.0 min a sample | 0 wrong periods in every sample |

The fault check is now the longer half's cause: the blocks bench's reruns under pump_mirror_slip
ran two at a time and then the third (about 9 and 10 minutes each), 25.9 minutes in all, while the
pump and logic faults ended within 5. CI's whole run is 0.9 minutes over the 60 it aims under. The
cut for the next step: the blocks bench's own length (a third of its deck-minutes are the VCO
part's eleven decks of 364 ns each, then the divider's sixteen and the cal hold's three 3 us
decks).

## Design runs of the pump bench on the real paths (23 December)

ref through its source, pad and refrx, div through the MMD's last stages (R-10); a paths deck
first, then the PFD deck and six linearity decks (two a vcp level, 35 offsets in all, 1 ps steps
to 8 ps, R-12). Every run at two ngspice beside other helpers' benches (load 6 to 7 on 8 cores).

| bench | corner | time | run |
|---|---|---|---|
| pump, before (identical drivers) | tt_025C_1v80 | 2 min 45 s | `signoff sim signoff/lavssc.toml pump` at 96d54e8 |
| pump, before | ss_125C_1v71 | 2 min 49 s | the same |
| pump | tt_025C_1v80 | 4 min 23 s | `signoff sim signoff/lavssc.toml pump` at eb1ddba |
| pump | ss_125C_1v71 | 4 min 8 s | the same |
| pump | ff_n40C_1v89 | 4 min 28 s | the same |

The linearity decks hold 76 cycles a level where they held 57, and the paths deck runs before
the decks that it aligns.

## Design runs of the shorter blocks bench (23 December, afternoon)

`LAVSSC_JOBS=2 signoff sim signoff/lavssc.toml blocks --corner NAME` in the git worktree of branch
wip-blocks, one corner after the other, two ngspice at a time, the machine shared with four other
helpers' design runs (nice 19). Wall time from the command's start to its end; deck-minutes as above
(each deck's .sp written to its .log written).

| commit | corner | wall | deck-minutes | what changed the time |
|---|---|---|---|---|
| 96d54e8 (before) | tt_025C_1v80 | 18.2 min | 32.9 | VCO 11.6, divider 7.1, cal 5.5 (three 3 us decks, 97-130 s each), drift 4.8, margin 1.5, model's decks 1.9, buf 0.5, bias 0.05 |
| 070f186 | tt_025C_1v80 | 14.7 min | 29.3 | cal 2.2 (decks of 1.2 us, 39-53 s); the other parts' decks as before within their run-to-run spread (model's decks 1.5) |
| 070f186 | ss_125C_1v71 | 14.3 min | 28.6 | VCO 11.2, divider 7.0, drift 4.7, cal 2.1, margin 1.4, model's decks 1.5, buf 0.6 |
| 070f186 | ff_n40C_1v89 | 17.6 min | 33.8 | VCO 11.8, divider 7.9, drift 6.2 (five decks: band search took a third round), margin 3.3 (its c2c deck 103 s, alone at the end: failure note "blocks: the parts side by side queued a 100 s deck last at ff"), cal 2.5, model's decks 1.5, buf 0.5 |
| 34ffbc6 | ff_n40C_1v89 | 21.4 min | 42.8 | not a clean time: the machine's load rose to 8 (four VCO decks took 83-212 s, 64-78 s before); margin's c2c deck (116 s) started at 735 s beside the model's decks, and both runs were busy to the end (42.8 / 2 = the 21.4 min span); every figure equals the 070f186 run's |

What changed the time:
- The cal hold's three decks run 1.2 us instead of 3 us (benches/parts/cal.py, T_PAT, T_FROM,
  T_STOP): 5.5 to 2.2 deck-minutes at tt. Scratch decks of the part at each corner, 3 us with v(vcp)
  written out, showed the start settled within 5 uV by 300 ns at tt and ff and by 400 ns at ss;
  after that only C1 charging through R1 (1.27 us) moves vcp, by under 1 uV (0.1 % of the figure);
  the rout step settles within 0.1 % in 500 ns at ss. The window is now seven 100 ns patterns of ref
  and div (10 and 17 periods) from 0.5 us, the rout step at 0.5 us read at 1.2 us.
- The parts run side by side as soon as the parts they read have ended (benches/bench.py, NEEDS):
  bias, cal and drift start with the VCO part, buf, div and margin when it ends, the model when the
  VCO and cal parts end; the queue takes the VCO's decks first, then the cal part's, the model's and
  (from 34ffbc6) the margin part's (RANK), then the rest longest first. At two runs the runs were
  busy from the first deck to the last (the sum of the deck times over two equals the span within a
  second at tt), the model's Verilator runs now overlap the divider's decks instead of following
  every deck (about 50 s), and the VCO part's odd eleventh deck no longer runs beside an idle run
  (52 s at tt before). What is printed is the same lines in the same order as before.
- Not cut: the VCO's holds. A band deck of band 3 at tt with vd written out: each level's frequency,
  counted over 2, 4, 8 or 15 periods at the end of its hold, agrees within 0.15 MHz (the window
  needs two periods for 10 kHz), but the frequency is still rising by about 0.05 MHz a ns at the end
  of every 22 ns hold (the varactor gates' 35 ns); the tail gate sits at its operating point from
  the start (0.6561 to 0.6565 V). The hold, not the window, sets the table's lag behind the settled
  curve (2.0-2.6 MHz at tt, failure note "vco: the tuning table's first segment read about 7 %
  shallow"): every ns cut from every hold would read the whole table about 0.1 MHz further below it,
  and the loop bench takes its preset from the same decks. The divider's sixteen decks are at the
  plan that checks three periods of every modulus (static_plan) and the drift's decks are the VCO's:
  neither was cut.

Figures: at tt every one of the 130 figures that the bench prints equals that of the run before
(commit 96d54e8, same machine) except the cal part's cal_vcp_offset_mv (0.7516 to 0.7513 mV, against
its 10 mV bound) and cal_vcp_offset_en1_mv (0.7869 to 0.786 mV, printed only); at ss and ff every
row's figure equals CI run 13's except cal_vcp_offset_mv (ss 0.973 to 0.9725, ff 0.5612 to 0.561);
cal_vcp_offset_en1_mv reads 1.002 and 0.6027 there against 1.0031 and 0.6031 from the 3 us scratch
decks; cal_rout_ohm is unchanged at every corner (27.59 / 32.42 / 22.39 ohm).

At four runs, as in CI and the fault check, the same deck times put the bench at about 7.4 minutes
alone instead of 10.5 (a replay of the tt deck times through both queues in a scratch script, the
model's runs taken as 50 s: an estimate, not a run); in CI, where twelve or more ngspice share the 8
cores, the bench's deck-minutes (10 % fewer) are what counts.

## Corner crossings (design review R-14): make crossings at commit 17501f7, 13:17 to 14:08 (23 December)

`make crossings` (crossings/run.sh: `signoff sim crossings/lavssc-crossings.toml BENCH --corner
NAME`, one bench at a time, LAVSSC_JOBS = 2). The configuration includes signoff/lavssc.toml
unchanged and adds four corners: ss_n40C_1v71 (ss, -40 C, 1.71 V, res/cap high, coil_q 12),
ff_125C_1v71 (ff, 125 C, 1.71 V, res/cap low, coil_q 10), ff_n40C_1v89_rchigh (ff, -40 C,
1.89 V, res/cap high, coil_q 12), ss_125C_1v71_rclow (ss, 125 C, 1.71 V, res/cap low, coil_q
10); signoff wrote each header from the kit's sections of that process, res/cap corner,
temperature and supply, and judged the rows of the locked and project configuration there. Where
the blocks bench stopped at a part, blocks_each (the same parts, each failure reported and the
rest still run; figures not judged by signoff, set against the rows here by reading) ran at commit
e446c53. The machine was shared with two to four ngspice of other helpers' runs. Verdicts are
signoff's ("met" / "missed" on the schematic) unless marked "read".

| bench | crossing | wall | rows missed (figure against limit) | rows met |
|---|---|---|---|---|
| pump | ss_n40C_1v71 | 3.0 min | pfd_reset 309.6 ps (200-300); pfd_dead_zone 10 ps (at most 5) | pfd_refd 2.1 ns, pfd_divd, pfd_delay_match 0, cp_mismatch 0.77 %, icp_r1 1.482 V, cp_dump_hold 7.3 mV, cp_linearity 1.50 % |
| pump | ff_125C_1v71 | 2.5 min | pfd_reset 199.7 ps (200-300); cp_mismatch 2.28 % (2); cp_linearity 4.36 % (2); pfd_dead_zone 10 ps (5) | pfd_refd 1.715 ns, pfd_divd, pfd_delay_match, icp_r1 1.562 V, cp_dump_hold 12.5 mV |
| pump | ff_n40C_1v89_rchigh | 2.9 min | none | all nine (pfd_reset 262.5 ps, cp_mismatch 0.63 %, icp_r1 1.692 V, cp_linearity 0.55 %, dead zone 5 ps) |
| pump | ss_125C_1v71_rclow | 2.7 min | cp_mismatch 3.38 % (2); cp_linearity 5.79 % (2); pfd_dead_zone 20 ps (5) | pfd_reset 219.8 ps, pfd_refd 2.184 ns, pfd_divd, pfd_delay_match, icp_r1 1.553 V, cp_dump_hold 12.6 mV |
| blocks | ss_n40C_1v71 | 6.5 min | stopped in the buf part (buf_2g46_1: the output cml2cmos gave no edge of bo at 2.46 GHz); no row judged | VCO part printed (read): vco_fmin 2.26, vco_fmax 2.599 GHz, band_overlap 147 %, kvco_lock 87.1-110.9 MHz/V: met |
| blocks_each | ss_n40C_1v71 | 20.0 min | buf: no figure (as above); bias: stopped in ngspice (bias_consumers, "out of range for cosh"); read: margin_c2c_in -1.7 mV (50), margin_dcc_int -101.9 mV (50), cal_forcing_impedance 1547 ohm (100) | read: div_errors 0, cal_hold_offset 1.52 mV, drift 0.812-0.998 V reach 1, loop_bw 0.925 MHz, phase_margin 62.7 deg, lock_time 9.15 us, ssc_spread 0.507 %, ssc_rate 31.32 kHz, ssc_peak_drop 9.81 dB |
| blocks | ff_125C_1v71 | 7.0 min | stopped in the div part (div_phase: 0 rising edges of div at 1.05 x 2.528 GHz); read before it: kvco_lock_max 125.7 MHz/V (125) | read: vco_fmin 2.257, vco_fmax 2.528 GHz, band_overlap 275 %, kvco_lock_min 94.8; buf_duty 48.29 / 47.93 % |
| blocks_each | ff_125C_1v71 | 16.8 min | div: stopped as above, and model (model_div: no div edge either); read: bias_vco 30.0, bias_cml / div / buf 26.98, bias_dcc 29.61 uA (18-22); cml23's F0 swings only 1.534-1.581 V in the margin deck (margin_c2c_in 226.3 mV, met, but over a cml23 that hardly toggles) | read: bias_start 1, margin_dcc_int 142.6 mV, cal_hold_offset 1.68 mV, cal_forcing_impedance 49.3 ohm, band drift reach 1 |
| blocks | ff_n40C_1v89_rchigh | 20.4 min | vco_fmax 2.396 GHz (at least 2.46); band_drift_reach 0; bias_vco 13.79, bias_cml / div / buf 13.4, bias_dcc 13.65 uA (18-22) | vco_fmin 2.123 GHz, band_overlap 176 %, div_errors 0, bias_start, loop_bw 1.128 MHz, phase_margin 58.4 deg, ssc_spread 0.506 %, ssc_rate 31.35 kHz, lock_time 10.52 us, ssc_peak_drop 9.79 dB, band_drift_vctrl_low 1.227 / high 1.3 V, cal_hold_offset 0.56 mV, cal_forcing_impedance 22.4 ohm, kvco_lock 96.5-114.5, margin_c2c_in 71.0 mV, margin_dcc_int 185.7 mV, buf_duty 51.39 / 51.41 % |
| blocks | ss_125C_1v71_rclow | 6.2 min | stopped in the vco part: no band reaches 2.394 GHz (band 7 runs 2.413-2.502 GHz, band 0 2.618-2.736 GHz): vco_fmin about 2.41 GHz against at most 2.34 (read from the band decks) | none judged |

blocks_each at ff_125C_1v71 ran 15:08 to 15:25 (commit e446c53's bench). Not run: the bias and
cal parts at ss_125C_1v71_rclow (blocks_novco), for want of time. rj and vco_pn are not printed by the blocks bench
at any corner (pending rows). The loop bench is not run at crossings.

The causes, as far as found, are in the failure notes "pfd: the reset overlap leaves 200-300 ps
at the crossings", "cp: mismatch and linearity at the crossings with res low and slow or hot
transistors", "vco: the band range leaves 2.34-2.46 GHz where the MIM's corner does not follow
the process", "bias: the beta multiplier's outputs at 13.4-13.8 uA with ff transistors and res
high", "cml2cmos: the output buffer on the tank gives no output edge at 2.46 GHz, ss and -40 C",
"div: no output edge in the phase deck at ff, 125 C, 1.71 V", "div: cml2cmos_hi's input pair
reaches triode at ss and -40 C" and "cp: the band search's forcing impedance at vcp is 1547 ohm
at ss and -40 C". Most share one pattern: a block designed so that two spreads cancel at the
lock's corners (MIM against MOS capacitance, R against Vsg, R against mobility), which add at the
crossings.

## margin_c2c_in at the smallest swing (R-15): benches/dev.sh ss at commit 17501f7

`benches/dev.sh ss build/dev/r15_ss python3 benches/bench.py part vco margin` (header from a
`signoff sim` run folder of ss_125C_1v71, LAVSSC_JOBS = 2), 6.6 min: the smallest swing 0.1689 V
a side (band 7, vctrl 0.4 V, common mode 0.7814 V) against the mid-band 0.213 V: margin_c2c_in
85.9 mV (XM1 160.1, XM2 110.0, tail XMT 85.9 mV; cml23's F0 1.311-1.648 V), against 86.1 mV at
the mid-band swing in the README's table: the tail sets it, and the tank's swing hardly moves it.
margin_dcc_int 99.9 mV (unchanged decks).

## Corner crossings of the pump bench on the real paths: crossings/run.sh pump at commit 4deea3d, 15:30 to 16:00 (23 December)

The pump bench again at the four crossings, now with ref through its source impedance, pad and the
receiver (circuits/refrx.spice) and div through the divider's own output stage, the dead zone
judged about the zero-charge offset (`crossings/run.sh pump` in a clean clone of 4deea3d, two
ngspice, beside two `make lock-full` runs and, from 15:41, CI run 14). Verdicts are signoff's.

| crossing | wall | rows missed | rows met | ref / div 20-80 % rise at the PFD |
|---|---|---|---|---|
| ss_n40C_1v71 | 5.2 min | pfd_reset 307.9 ps (200-300) | the other nine; pfd_zero_charge +8.92 ps, pfd_dead_zone 0, cp_linearity 1.655 % | 58.90 / 58.82 ps |
| ff_125C_1v71 | 4.4 min | pfd_reset 199.5 ps; cp_mismatch 2.284 % (2); cp_linearity 4.476 % (2) | the other seven; pfd_zero_charge -5.82 ps, pfd_dead_zone 0 | 46.22 / 46.30 ps |
| ff_n40C_1v89_rchigh | 8.7 min | none | all ten; pfd_reset 261.7 ps, pfd_zero_charge -3.54 ps, pfd_dead_zone 0.17 ps | 38.88 / 38.72 ps |
| ss_125C_1v71_rclow | 9.2 min | pfd_zero_charge -10.85 ps (-10 to +10); cp_mismatch 3.383 %; cp_linearity 5.944 % | the other seven; pfd_dead_zone 0 | |

The receiver's edges follow the divider's at every crossing (within 0.2 ps); the dead zone that
read 10 to 20 ps at three crossings at 17501f7 was the static offset (R-12) and is met about the
zero-charge offset at all four. What stays: the reset delay's span (307.9 and 199.5 ps), and the
pump's headroom where res low raises Icp (mismatch, linearity and, at ss with res low, the static
offset), each in signoff/pending under its crossing key. The receiver was not run through the
blocks bench at the crossings.

## CI run 14: clean clone of commit b36fbf3, empty HOME, 15:41 to 16:41 (23 December), failed and stopped

`bash .ci/run` on the commit with the reference receiver, the pump bench on the real paths, the
loop bench settling by count, the measurement tests and the shorter blocks bench. Not a clean time:
two `make lock-full` runs (tt and ss, from 15:10) and the crossings of the pump bench (until
16:00) shared the 8 cores, load 22 to 26. The measurement tests: 373 passed in 3.3 s. The spec
check ended at 3,600 s with SIGNOFF FAIL: the blocks bench reached its 60-minute time-out at every
corner with only its VCO part done (niced, four ngspice, beside 20 other runs), so each of its rows
gave no value; and loop_lock read 0 at tt and ss. The run was stopped in its fault check.

| bench | corner | whole bench | parts |
|---|---|---|---|
| loop | tt / ss / ff | 59 / 58 / 57 min | settling run 34.6 / 37.6 / 26.1 min, stopped by count after 544 / 636 / 371 cycles; ten cycles 6.2 / 3.6 / 7.6 min after first runs of 3.2 / 4.0 / 9.9 |
| pump | tt / ss / ff | 10 / 6 / 6 min | |
| blocks | tt / ss / ff | time-out at 60 min | VCO part only |

Loop figures: phase_err_ps 7.46 / 5.87 / 5.21, zero_charge_err_ps +3.24 / +13.56 / +0.32,
count_ok and sign_ok 1 at every corner, power 15.63 mW at tt. loop_lock read 0 at tt and ss for
two faults of the bench, not of the loop (failure note "loop: the settling run's last cycle
dropped, and the ten cycles' hold judged on the absolute error"): the bench dropped the deck's
last cycle, breaking the run of 20 settled cycles, and at ss cycles_held judged the absolute error
(-689 ps against 676.6) where the MASH's reach bounds the distance from the errors' mean (412 ps).
Both are mended at eccfc2e and the judgement rerun on CI run 14's own files (the bench's code
against the written waveforms and logs): settled and locked at tt, ss and ff (phase error 6.95 /
5.86 / 5.21 ps), cycles_held 1 at ss. The blocks bench's time-out is now 100 minutes, a safety net.
No whole CI run has been made on the commits after b36fbf3: on a quiet machine the loop bench's
settling runs (26 to 38 minutes here, under load) set CI's length, about 55 minutes for the spec
check and 15 to 20 for the fault check's three blocks reruns, an estimate over the 60 minutes that
CI aims under and within its 120.

## make lock-full on the receiver's cells: commit 3034778, from 15:10 (23 December)

`make lock-full CORNER=tt_025C_1v80` and `make lock-full CORNER=ss_125C_1v71`, each in its own
worktree of commit 3034778 (main with the receiver of eb1ddba and the loop bench of the settling
run by count, before the fixes of b36fbf3 and eccfc2e to the bench's judgement), one ngspice each,
beside the design runs and CI run 14 (load up to 26).

Both runs reached the loop bench's 100-minute time-out (each at 16:42, 100 minutes after its start)
inside their settling runs, with no figure printed: `make lock-full` failed at tt and at ss. The
settling run by count needs about 544 cycles at tt and 636 at ss on the twins (CI run 14), 5.4 and
6.4 us of loop time; the whole pll.spice on transistors ran about 30 minutes of a core a
microsecond on earlier cells (f69a228: 2.05 us in 61.7 minutes), so each needs three to four
hours. `make lock-full` now runs through lockfull/lavssc-lock-full.toml (signoff/lavssc.toml with
patience 4: a 400-minute time-out), outside signoff/; it has not been run again. These runs
started from the deck of 3034778, whose bench judged on the waveform's trapezoidal sums and
dropped the deck's last cycle (mended at b36fbf3 and eccfc2e).

## CI run 15: clean clone of commit 633239c, empty HOME, from 16:43 (23 December), unfinished at the session's end

`bash .ci/run` on the commits after CI run 14 (the bench's settling judgement and hold mended,
blocks time-out 100 minutes, lock-full through its own configuration), on the machine alone. At
17:45, when it was last read: the measurement tests 379 passed in 3.1 s; the blocks bench had
ended at every corner in about 45 minutes (loop_bw 1.044 / 0.931 / 1.114 MHz, phase margin 62.3 /
62.1 / 62.8 deg, lock time 9.03 / 9.03 / 9.67 us, div_errors 0, vco 2.259-2.555 / 2.248-2.575 /
2.264-2.525 GHz at tt / ss / ff, as in CI run 13); the settling decks stopped by count after 544 /
636 / 371 cycles (ending 17:27 / 17:31 / 17:17); the loop bench at ss had ended: settled after 636
cycles in 39.9 minutes, phase_err_ps 5.86, cycles_held 1 (412.2 ps from the mean), count_ok 1,
sign_ok 1, locked 1, zero_charge_err_ps +13.57 (loop_static_offset, in signoff/pending), 12.38
mW; tt and ff were in their ten cycles. The spec check's verdict, the fault check and CI's whole
time were not seen: the session ended first. Its spec check runs about 62 minutes from CI's start.

## Design runs of the model's agreement (issue 9, item 4), 23 December, 20:38 to 22:48

The loop bench's comparison of the model with its settling run (benches/parts/agree.py, row
model_agreement, loop.step_err_pct): the model (model/lavssc_model_step.sv around the RTL) started
from the settling run's preset band and vctrl (every filter node) and its first phase error at
the PFD, against that run's phase errors over every cycle its waveform holds whole; the figure is
the largest difference over 0.5 ns. Its parameter file is built at the corner from the blocks
bench's model decks (model_lpf, pump_dc, pump_pfd, model_dz, model_div), the varactor-load decks
at 0.4 and 1.3 V and the cal part's cal_rout deck, run one after the other beside the settling
run (one ngspice), with the Verilator build of the model's step run before them. Beside the 8
cores: other helpers' design runs and a `make lock-full` run (load 4 to 11).

| corner | run | settling run | parameter decks | step_err_pct | largest difference | pm_range_min_deg |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | `signoff sim signoff/lavssc.toml loop --corner tt_025C_1v80` at commit 3861947 (bench before the comparison, 20:38 to 21:35, locked, phase_err_ps 6.95); the comparison rerun on its settle/ folder with `python3 benches/parts/agree.py --run DIR/settle --params FILE` at da2c70b, FILE from agree.py's decks on that run's VCO part (`benches/dev.sh tt`, 21:37 to 21:41) | 31.5 min, 544 cycles, 543 whole; first error -822.5 ps at the PFD | 4.5 min | 3.15 % | cycle 76: model +82.8 ps, transistors +67.1 ps | 61.0 deg (band 2, vctrl 1.0 V) |
| ss_125C_1v71 | loop.py's settle() of 3861947 alone after the loop bench's VCO part (benches/dev.sh ss, one ngspice, 20:51 to 21:44; a scratch driver outside the project, not through signoff); the comparison rerun on its settle/ folder as at tt, parameters from its VCO part (21:45 to 21:49) | 40.2 min, 636 cycles, 635 whole; first error -890.8 ps | 4.5 min | 3.92 % | cycle 72: model +77.2 ps, transistors +57.6 ps | 59.5 deg (band 2, vctrl 0.9 V) |
| ff_n40C_1v89 | `LAVSSC_JOBS=1 signoff sim signoff/lavssc.toml loop --corner ff_n40C_1v89` at commit f17c236, the comparison inside the bench (21:44 to 22:48, 64 min, one ngspice for the VCO part; locked, phase_err_ps 5.21, model_agreement met); the plot redrawn on its files with agree.py at the branch's head | 27.2 min, 371 cycles, 371 whole; first error -764.9 ps | 12.8 min with the Verilator build, beside the settling run | 1.46 % | cycle 26: model -53.0 ps, transistors -45.7 ps | 61.6 deg (band 0, vctrl 0.4 V) |

The first phase error at the PFD is 0.5 ns plus the reference path's delay from the source to the
PFD's input: the receiver (ref_rx_delay_ps, from pll's pin: 285.1 ps at tt, 353.8 at ss, 227.8 at
ff) and 37 ps more at every corner (within 0.4 ps), of the order of the source's 50 ohm into the
pad's 1 pF ahead of the pin, since the settling run places ref's source edge 0.5 ns after div's; the model
starts from that measured first error, and the figure still divides by 0.5 ns. The tt and ss
parameter files equal tests/cases/model_params_CORNER.txt (made at 3708793) to the printed digits
but r_cal's rounding, and so does the ff file that the bench wrote. The model's step run itself
takes under a second; its Verilator build 1 to 8 minutes niced, by the load. In the loop bench the
decks and the build run beside the settling run (12.8 minutes of its 27.2 at ff), so the bench's
length is unchanged; it runs one ngspice more for those minutes. The tt and ss plots name their
runs below them; the ff plot is the bench's own comparison, redrawn on its files. All three
settling runs took 50 steps a VCO period, before the twins' step of 10 ("The settling run's step
with the twins") and before the ten cycles ran beside the settling run; with the merge of those
(the branch's merge of main at 68cdc0c), the decks start once the ten cycles have ended, so that
the loop bench still runs two ngspice at once. Then `signoff sim signoff/lavssc.toml loop --corner tt_025C_1v80` at the merge, commit 0eedb62
(22:56 to 23:23, 27 minutes, the comparison inside the bench; docs/plots/step_tt_025C_1v80.png is
its plot): settled after 527 cycles in a 21.3-minute settling run, locked, phase_err_ps 7.28;
step_err_pct 3.23 % (cycle 72: model +86.0 ps, transistors +69.8 ps; first error -821.6 ps),
pm_range_min_deg 60.99; the parameter decks and the build took 20.7 minutes from the bench's start,
the decks after the ten cycles, all inside the settling run's time.

## The settling run's step with the twins (23 December, evening)

Scratch runs of the loop bench's settle() alone at tt_025C_1v80, stopped after 150 reference
cycles (SETTLE_MOST = 150 in a scratch driver outside the project, the VCO table of one
vco:measure_loop run shared by all), two to four at a time beside four helpers' design runs
(load 4 to 8 on the 8 cores): on main at 3861947 (s*) and with the tank's wire loads Cwtp and
Cwtn left out of the twins' deck (nc*). "noise" is the rms and the largest residual of the
deck's charge per cycle about a quadratic over cycles 111 to 150 (the charge falls smoothly
there; the residual is the simulator's, since ref is ideal and N = 24 is fixed).

| run | largest step | method | deck minutes | points a ref period | error at cycle 150 | charge at 150 | noise rms / max |
|---|---|---|---|---|---|---|---|
| s50 (as before) | 8.33 ps (50 a VCO period) | gear | 9.2 | 1288 | +35.53 ps | +5.977 fC | 0.053 / 0.149 fC |
| s10 | 41.7 ps | gear | 6.4 | 601 | +35.94 | +5.967 | 0.071 / 0.202 |
| s5 | 83.3 ps | gear | 6.4 | 608 | +35.93 | +5.965 | 0.074 / 0.158 |
| s10trap | 41.7 ps | trap | 5.1 | 439 | +36.15 | +6.232 | 0.120 / 0.267 |
| nc50 | 8.33 ps | gear | 14.2 (load 8) | 1288 | +35.53 | +6.020 | 0.057 / 0.148 |
| nc20 | 20.8 ps | gear | 10.1 (load 8) | 690 | +35.84 | +5.955 | 0.073 / 0.189 |
| nc10 | 41.7 ps | gear | 5.1 | 518 | +35.87 | +5.965 | 0.080 / 0.213 |
| nc5 | 83.3 ps | gear | 5.0 | 451 | +35.93 | +5.968 | 0.060 / 0.163 |
| nc10trap | 41.7 ps | trap | 4.2 | 421 | +35.81 | +6.131 | 0.096 / 0.242 |

With the twins, the time points of a quiet stretch of the reference period came from the tank's
50 fF wire loads behind the twin's 25 ohm: the step control traced the 2.4 GHz sine on them
(about 16 points a VCO period, 27 ps apart, whatever the largest step). The twin's phase is
integrated exactly however the steps fall, and those loads only delayed its sine by 1.25 ps
inside the loop; they are left out with the twin (benches/parts/loop.py, TANK_WIRES). The
largest step is then 10 a VCO period for the twins (TWIN_STEPS_PER_VCO): 1.8 times faster than
before; the error at cycle 150 moves by 0.3 ps and the charge by 0.01 fC; the simulator's
noise on the charge per cycle rises from about 0.05 to 0.06-0.08 fC rms, under half of the 0.2 fC
that settling is judged against. Trap was faster still but noisier (0.10-0.12 fC rms) and moved
the charge by 0.15-0.25 fC: gear stays. The transistor VCO's decks (the ten cycles, make
lock-full) keep 50 steps a VCO period.

## The loop bench's two runs side by side: design run at commit f2db50d, 21:41 to 22:10 (23 December)

`signoff sim signoff/lavssc.toml loop --corner tt_025C_1v80` on branch wip-loop (the settling
run at 10 steps a VCO period with the twins, and the ten cycles beside it, which take their preset
from the VCO table and read ref's receiver delay from their own first run), beside four helpers'
design runs and a `make lock-full` (load 8 to 9 on the 8 cores): 29 minutes whole (the VCO's
tuning decks about 5, the settling run's first run 0.3 and its deck 20.1; the ten cycles' first
run 3.1 and their deck 7.9, both inside the settling run's time). The settling run stopped by
count after 527 cycles (544 in CI run 14 at 50 steps), settled, last charge +0.162 fC a cycle,
phase_err_ps 7.279; the ten cycles: held (413.9 ps from the mean, bound 676.6), count_ok and
sign_ok 1 (10 of 10), zero_charge_err_ps +3.052 (CI run 14: +3.24), receiver delay 285.4 ps
from the ten cycles' first run against 284.8 ps from the settling run; locked 1, 15.63 mW.

## Design runs of the spur bench (23 December, evening)

The spur bench (`python3 benches/bench.py spur`): an aligning deck and two band-search decks, then
two Kvco decks (the two bands that bracket 2.400 GHz), then the lock deck (11 reference cycles,
reltol 1e-4) beside the filter's .ac deck. Each run at two ngspice (LAVSSC_JOBS=2) unless said,
beside other helpers' benches. At tt the decks took (ends of their logs): aligning deck 8 s,
band search 8-9 s each, Kvco 38 s each, lock deck 58 s, .ac 1 s.

| bench | corner | wall | CPU (user) | ref_spur_dbc | run |
|---|---|---|---|---|---|
| spur | tt_025C_1v80 | 1 min 51 s | 2 min 27 s | -133.3 (band 3, vctrl 0.790 V, Kvco 91.8 MHz/V, zero-charge offset +5.77 ps) | `signoff sim signoff/lavssc.toml spur --corner tt_025C_1v80 --samples 0` at 34d6f7f |
| spur | ss_125C_1v71 | 1 min 49 s | 2 min 38 s | -134.9 (band 3, 0.753 V, 91.5 MHz/V, +3.94 ps) | the same, `--corner ss_125C_1v71` |
| spur | ff_n40C_1v89 | 1 min 55 s | 2 min 34 s | -113.9 (band 3, 0.906 V, 94.2 MHz/V, +2.88 ps) | the same, `--corner ff_n40C_1v89` |
| spur, ten mismatch samples | tt_025C_1v80 | 171-206 s each at one ngspice, two samples at once: 18.8 minutes for the ten | | -109.2 worst (sample 6), -134.6 best (sample 7) | the headers that signoff wrote for samples 1-10 (seed = sample) in the run below, the bench at 34d6f7f, LAVSSC_JOBS=1 |
| spur with its ten samples | tt_025C_1v80 | 7 min 58 s | 37 min | -133.4; samples 2 and 5 stopped (docs/failures, "spur: div's offset missed by 24 ps under mismatch"), the other eight -109.7 to -130.7 | `signoff sim signoff/lavssc.toml spur --corner tt_025C_1v80` at 012f778 (signoff ran the samples side by side) |

The ten samples at 34d6f7f (ref_spur_dbc; zero-charge offset at the PFD's inputs; Kvco): 1 -125.8
(+5.73 ps, 93.0 MHz/V), 2 -114.4 (+7.31, 94.6), 3 -130.3 (+14.37, 96.6), 4 -122.0 (+2.73, 91.2),
5 -113.1 (-8.71, 89.6), 6 -109.2 (+24.37, 95.0), 7 -134.6 (+12.79, 90.9), 8 -120.9 (+5.98, 94.1),
9 -125.4 (+5.17, 88.4), 10 -114.8 (-9.27, 91.9); every sample locked in band 3 at 0.729-0.851 V.
Sample 6's zero-charge offset lies 14 ps beyond the deck's +10 ps offset (the bench allows 20).
In CI the bench runs 13 times (three corners, ten samples at tt): about 40 minutes of ngspice in
all, about 2 minutes of wall a run at two ngspice.

The interpolation to zero charge over the bench's two offsets (0 and +10 ps) reads the spur low at
tt: -133.3 dBc (0.473 uV) against -132.1 dBc (0.542 uV) with offsets +4 and +8 ps about the
zero-charge offset (+5.75 ps; `benches/dev.sh tt` at 9c5415e with the offsets set by a scratch
script, 2 minutes), and 0.56-0.60 uV from vctrl's own ripple in a 30-cycle scratch deck held near
that offset (the cells of 3861947, 2 min 24 s at one ngspice). Not measured at ss, ff or under
mismatch, where the sign of the difference is not known.

## Design runs of the duty bench: commit 515121b, 21:45 to 22:12 (23 December)

`signoff sim signoff/lavssc.toml dcc --corner CORNER --at duty_in=D --samples 0 --out /tmp/dcc/CD`,
two runs at a time beside other helpers' runs (load 8 to 10 on 8 cores). Each run: the output
cml2cmos on the tank at the VCO part's smallest swing and the corrector, rtl/dcc_trim.sv under
Icarus with WAIT = 75 reference cycles, reset for 100, the final code settled for 75, 40 periods
in each window; the run stops by count after done. Every search ended at its first step, on a
disagreement (split 1, trim 100000), so each run held 3.28 us of transient.

| corner | duty_in | time | duty_trimmed (farther output) | clk_out / clk_outb / differential | bo (corrector's input) | vc, chop = 1 | integrator's least margin |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 45 | 7.0 min | 50.76 % (met) | 49.32 / 50.76 / 49.31 % | 39.65 % | 1.601-1.620 V | -60.6 mV (Xm4) |
| tt_025C_1v80 | 55 | 7.1 min | 51.11 % (missed) | 51.11 / 48.97 / 51.10 % | 64.62 % | 0.306-0.319 V | -107.7 mV (Xm1) |
| ss_125C_1v71 | 45 | 6.4 min | none: the outputs do not toggle (post script: 0 whole periods) | clk_out at 0, clk_outb at vdd | bo 0 to 0.79 V | 1.650-1.666 V | -539.9 mV (Xm2) |
| ss_125C_1v71 | 55 | 6.7 min | none, as at 45 % | as at 45 % | bo 0 to 0.79 V | 0.024-0.066 V | -889.5 mV (Xm1) |
| ff_n40C_1v89 | 45 | 10.2 min | 48.46 % (missed) | 48.46 / 48.85 / 49.62 % | 43.53 % | 1.158-1.173 V | 159.1 mV (Xmt) |
| ff_n40C_1v89 | 55 | 10.4 min | 48.60 % (missed) | 48.64 / 48.60 / 49.84 % | 59.24 % | 0.536-0.537 V | 127.2 mV (Xm1) |

duty_pretrim equals duty_trimmed in every run (the code stayed at mid-code). The input's duty at
the buffer's pins read 44.99 / 55.01 % at every corner. The first cut of the deck (WAIT 20, no stop
at done, 2.82 us) took 5.9 and 6.3 minutes at tt.

Mismatch, one sample: `signoff sim` takes `--samples` of 0 or 2 and more, and runs the samples
side by side, so sample 1 (seed 1) was run by hand, two at a time: the run.sp that signoff wrote
for tt_025C_1v80 at each duty above (commit 515121b), with MC_MM_SWITCH set to 1 as signoff sets it
for its samples, in a folder with the same cells.spice and .vvp link (/tmp/dcc/mm45, mm55), then
benches/dcc_post.py with SIGNOFF_DIR and SIGNOFF_VDD as signoff gives them.

| sample | duty_in | time | duty_trimmed | clk_out / clk_outb / differential | bo | vc, chop = 1 | integrator's least margin |
|---|---|---|---|---|---|---|---|
| 1 (seed 1) | 45 | 7.8 min | 38.19 % (missed) | 38.19 / 61.54 / 38.40 % | 32.57 % | 1.747-1.762 V | -221.0 mV (Xm4) |
| 1 (seed 1) | 55 | 8.1 min | 50.26 % (met) | 50.10 / 50.26 / 49.94 % | 58.41 % | 0.775-0.782 V | 138.9 mV (Xm2) |

The sample's buffer moves bo by about -6.5 % at both duties (its input pair's offset, multiplied as
the duty is); at 45 % the corrector rails. Both searches again ended at their first step on a
disagreement, at mid-code. `--samples 10` was not run (20 runs of 7 minutes or more). In CI the bench would hold 26 runs (3 corners x 2 duties for
duty_trimmed; 10 samples x 2 duties at tt, which duty_trimmed_mismatch and duty_pretrim share:
signoff made one set of sample folders for both rows).

The corrector alone within its own 45 / 55 %: two more runs at tt of the same commit, the tank's
duty chosen from the two runs above (bo = 52.14 % + 2.497 x (duty_in - 50 %)) so that bo reads
about 45 and 55 %, `--at duty_in=47.14` and `51.15` (9.4 and 9.3 minutes, two at a time):

| duty_in | duty_trimmed | clk_out / clk_outb / differential | bo | vc, chop = 1 | integrator's least margin |
|---|---|---|---|---|---|
| 47.14 | 50.25 % (met) | 49.84 / 50.25 / 49.83 % | 45.29 % | 1.024-1.036 V | 135.1 mV (Xm2) |
| 51.15 | 50.16 % (met) | 49.90 / 50.16 / 49.90 % | 54.87 % | 0.819-0.827 V | 134.2 mV (Xmt) |

These are not the rows' points (duty_in is 45 and 55 % at the tank); they show that the corrector
settles within its range and within 0.3 % of 50 % at tt when its own input is 45 / 55 %.

## Design runs of the noise budget (23 December, evening)

The blocks bench's noise part (benches/parts/noise.py, model/noise_budget.py), after the parts
that it needs: `benches/dev.sh CORNER /tmp/noise/part_CORNER python3 benches/bench.py part vco
cal model noise` at commit 3e8201c (ss 22:00, tt 22:13) and e4cdc51 (ff 22:26: only the plot's foot
changed), LAVSSC_JOBS=2, one corner after the other, the machine shared with other helpers' runs (load 9 to 12). The parts run alone
this way are not niced; a `signoff sim ... blocks` run started first at 21:49 was stopped after
ten minutes with four of the VCO's band decks begun: niced under that load its decks got about
15 % of a core. Deck times from the run folders' file times.

| corner | whole run | noise decks | noise part's wall after the model part | rj_ps | vco_pn_1m_dbc |
|---|---|---|---|---|---|
| ss_125C_1v71 | 12.5 min | noise_isf 123 s, noise_vco, noise_cv, noise_loop 1 s each | 2.1 min | 0.434 | -113.8 |
| tt_025C_1v80 | 12.6 min | noise_isf 147 s, noise_vco 2 s, the others 1 s | 2.6 min | 0.407 | -114.3 |
| ff_n40C_1v89 | 13.4 min | noise_isf 159 s, noise_vco 3 s, the others 1 s | 2.8 min | 0.392 | -114.0 |

The part costs 2.1 to 2.7 deck-minutes a corner, within the 3 that the issue allows: noise_isf is
one transient of 160 start-up cycles, 48 kicks 14 1/16 cycles apart and 15 cycles after the last,
then 300 cycles of the pushing step, at 80 steps a cycle (91,475 time points at every corner);
noise_vco is 64 .noise analyses of the VCO alone (16 bias points, four outputs each). It starts
after the model part (it takes the locked band and vctrl), so it adds its ISF transient's length
to the blocks bench's wall time. The VCO's ISF and the pushing are at the vco part's preset
(band 3, vctrl 0.69 / 0.73 / 0.84 V at ss / tt / ff); the model locked at band 4, vctrl 1.106 /
1.086 / 1.162 V, where the loop's transfers, Icp (153 / 191 / 237 uA) and Kvco (98 / 105 / 107
MHz/V) are taken.

Sources at 1 MHz, dBc/Hz, free VCO, ss / tt / ff: pair -116.7 / -117.7 / -118.0, tail filter
-121.7 / -118.7 / -117.0, varactor gates' bias (frequency modulation) -121.5 / -123.3 / -125.2,
coil and tank losses -122.5 / -126.8 / -129.9, tail -137.6 / -135.2 / -134.4, bank -133.8 /
-140.7 / -146.2. At the output, rj's parts in ps, ss / tt / ff: VCO 0.335 / 0.314 / 0.305, pump
0.201 / 0.187 / 0.175, filter resistors 0.135 / 0.109 / 0.087, reference and divider floors
(-150 dBc/Hz each at the PFD; the divider's is assumed, not measured) 0.094 / 0.101 / 0.105 each.
Pushing 6.07 / 7.38 / 7.73 MHz/mA, settling in 53 / 43 / 35 ns. The plots are
docs/plots/pn_ss_125C_1v71.png and pn_ff_n40C_1v89.png of these runs, copied from their run
folders (the ss plot's foot says "blocks bench, noise part, commit 3e8201c" and its run folder; the
ff plot's names its command, commit e4cdc51 and run folder).

Checks of the method (design runs at tt, the noise part alone with the tt table of tests/cases):
- steps a cycle: the ISF's Fourier coefficients from a first run at 100 steps a cycle (200
  start-up cycles, kicks 16 cycles apart, commit before 20a914e) and from the part's 80 steps
  agree within 0.4 % in rms (0.2976 / 0.2966 rad/pC on outp, 0.0657 / 0.0653 on ct) and within
  0.005 rad/pC in every coefficient; outp and outn give equal and opposite fundamentals and equal
  means, ct no fundamental (its second harmonic 0.049 rad/pC), as the tank's symmetry asks;
- skip and fit windows: 6 to 12 cycles skipped and 4 or 6 fitted (the 100-step run) move the ISF's
  samples by under 0.02 rad/pC, 3 % of its peak of 0.51;
- kick size: 10 fC kicks instead of 20 (the same part with Q_KICK set to 10 fC in a scratch
  driver, the model's tt parameters of the run above, commit e4cdc51) gave ISF rms 0.2949 /
  0.2987 / 0.0681 rad/pC on outp / outn / ct against 0.2966 / 0.2973 / 0.0650, pushing 7.363
  against 7.382 MHz/mA, vco_pn_1m_dbc -114.28 against -114.3 and rj_ps 0.4065 against 0.4069:
  the kicks are small enough to be linear.
The whole blocks bench through signoff at the slow corner: `signoff sim signoff/lavssc.toml blocks
--corner ss_125C_1v71 --out /tmp/noise/blocks_ss_125C_1v71` at commit 9ac668a (the bench's code as
at e4cdc51), LAVSSC_JOBS=2, 22:45 to 23:04, load 3 to 4: 18.1 minutes, 29 rows judged, rj met
(0.4337 ps, at most 3), vco_pn missed (-113.8 dBc/Hz, at most -115; a stretch row), every other row
met; noise_isf 137 s, noise_vco 1 s; the noise part ran from the model part's end (22:55:45) to
22:59:36, beside the divider's last decks. Its figures equal the design run's above. Not run
through signoff: tt and ff (the design runs above stand for them; CI's blocks bench runs the
part at every corner).

## CI run 16: clean clone of commit 2cd4b00, empty HOME, from 23:12 (23 December)

`bash .ci/run` on main with the loop bench's two runs side by side (the settling run at 10 steps a
VCO period with the twins), the noise part in the blocks bench, the spur bench, the model's
agreement in the loop bench, and the duty bench outside CI. The machine also held one `make
lock-full` ngspice (nice 0 until 23:41, then 19); no helper ran after 23:28. At 00:00 the loop
bench's three Verilator builds of the model's step run, which benches/parts/agree.py had started
under nice 19 some 31 minutes before and which had had 2 s of CPU beside the blocks bench, were
reniced to 0 by hand so that the run could end inside the session (failure note "agree: the
model's build, niced, held the loop bench after its runs had ended"; the build runs at the bench's
priority from the next commit): the loop bench's times below hold that wait, up to 00:00, and not
what it would cost after the mend.

signoff runs eight runs at a time: the blocks bench's three and five of the spur bench's thirteen
started at 23:13, and the loop bench got its places only at 23:19-23:22, when spur runs ended.

| bench | corner | start - end | whole run | parts |
|---|---|---|---|---|
| blocks | tt / ss / ff | 23:13 - 00:04 | 50.7 / 50.7 / 50.8 min | niced, six ngspice; the model's and noise parts last |
| loop | tt / ss / ff | 23:19 / 23:19 / 23:22 - 00:04 / 00:04 / 00:04 | 45.2 / 45.0 / 42.4 min | settling run 21.8 / 24.45 / 17.9 min (527 / 682 / 408 cycles); the ten cycles' first runs 5.7 / 7.2 / 12.7 and deck 7.3 / 5.3 / 7.8 beside it; the model's build and parameter decks 36.1 / 36.0 / 33.0 min (the niced build) |
| spur | tt / ss / ff, 10 samples at tt | 23:13 - 23:22 | 2.8 to 3.3 min a run | eight runs at a time with the blocks bench |
| pump | tt / ss / ff | 23:24 - 23:45 | 7.4 / 7.1 / 6.6 min | one after the other |
| logic | (no corners) | 23:22 - 23:24 | 1.5 min | |
| flow | (no corners) | 23:22 - 23:39 | 16.2 min | |
| divmm | tt, 10 samples | 23:38 - 00:02 | 1.9 to 9.4 min a sample | |

Spec check: OPEN, 51 of 57 items passed, 3,089 s (51.5 minutes); the six open items are in
signoff/pending: duty_trimmed and duty_trimmed_mismatch (no dcc bench in the configuration),
out_duty (not built), flow_setup (-1.2392 ns), loop_static_offset (+13.39 ps at ss, met at tt
+3.052 and ff +0.1707), cp_linearity (3.875 % at ss). Figures: loop locked at every corner,
phase_err_ps 7.279 / 5.157 / 4.741, settled (last charge 0.162 / 0.084 / 0.108 fC a cycle),
cycles_held, count_ok and sign_ok 1, 15.63 / 12.38 / 17.65 mW; step_err_pct 3.227 / 4.112 /
1.462 % (model_agreement met); least phase margin over the lock range 60.99 / 59.49 / 61.62 deg;
rj_ps 0.4069 / 0.4337 / 0.3915 (met); vco_pn_1m_dbc -114.3 / -113.8 / -114.0 (stretch, missed);
ref_spur_dbc -133.3 / -134.9 / -113.9, and -109.2 to -134.6 over the ten samples (met); loop_bw
1.044 / 0.9307 / 1.114 MHz, phase margin 62.3 / 62.08 / 62.82 deg, lock time 9.03 / 9.03 / 9.67
us (at tt / ss / ff).

CI run 16 ended at 00:27 (24 December): rc 0 in 75 minutes, SIGNOFF OPEN (spec 3,089 s; faults
1,349 s, 22.5 minutes, all three caught; the measurement tests 526 passed in 41.3 s). Green, and
within CI's 120 minutes, but 15 minutes over the 60 that it aims under. Where the time went and
what to cut next: the loop bench got its first place 6 to 9 minutes after the spec check began
(eight runs at a time, the spur bench's samples ahead of it); the model's niced build held it
about 10 minutes after its runs (mended after 2cd4b00); the fault check's three blocks reruns,
22.5 minutes, follow the spec check; the blocks bench's own model build was niced to 19 as well
(benches/parts/model.py) and starved the same way (mended with the loop bench's, after this run;
not yet through a whole CI run).

## make lock-full at tt: commit 3861947, from 20:14 (23 December), unfinished

`make lock-full CORNER=tt_025C_1v80` in its own worktree of 3861947 (before the settling run's
changes of this evening; the transistor VCO keeps 50 steps a VCO period, so its deck is the same),
one ngspice at nice 0 until 23:41 and at nice 19 beside CI run 16 after it. Its all-transistor
settling deck started at 20:46 and was still running at 00:30 with 2 h 56 min of CPU, no
figure printed: unfinished when the session ended, so no lock-full figure and no lock-full
comparison of the model (issue 9, item 4) stand from it.

## Design runs of the flow bench after the RTL's repair: commit 95892a6 (24 December, early)

`nice -n 19 signoff sim signoff/lavssc.toml flow --out /tmp/flow/flow2` at commit 95892a6 (the
pipelined MASH, band_cal's ERROR state, ssc_tri's registered decisions), two OpenROAD threads,
02:43 to 03:00 beside other helpers' design runs (load 15 to 20): flow_minutes 16.6; global
routing 2.1 minutes (122 s of CPU), detailed routing 4.3 minutes (388 s of CPU, 149 %), about
10.4 CPU minutes over the flow's steps as their logs time them. A run of the same bench at
901e96a, started at 02:18 under a load of 41, had reached global placement at 02:41, when it was
stopped.

| bench | corner | wall time | note |
|---|---|---|---|
| flow | (no corners) | 16.6 min | 95892a6; setup +0.1191 / hold 0.0778 ns, 0 violations |
| logic | (no corners) | 8.9 min | 901e96a, 02:20:48 to 02:29:43 under a load of 41 (Verilator's build 8.4 min of it) |
| logic | (no corners) | 1.0 min | 260f200 (the RTL of 95892a6), 03:02:50 to 03:03:50, load about 6 |
| blocks, parts vco cal div model alone | tt_025C_1v80 | 29.9 min | `LAVSSC_JOBS=2 nice -n 10 benches/dev.sh tt /tmp/flow/blk python3 benches/bench.py part vco cal div model`, 02:27:55 to 02:57:49, two ngspice; its files as in 95892a6 (the model built at 02:53, after that commit's RTL) |

## Where CI's time goes: the CPU of each bench (24 December, 02:14 to 02:48)

`signoff sim signoff/lavssc.toml BENCH --corner tt_025C_1v80` for blocks, loop, pump, spur and
divmm, all five at once from one clone of commit 98fb98c (spur and divmm ran their ten mismatch
samples too), beside two `make lock-full` runs: load 15 to 40 on the 8 cores, as in CI. The CPU
time of every ngspice and compiler process was read from /proc every 3 s (a sampler outside the
project) and summed by run folder; figures in CPU minutes.

| bench | CPU at tt | its largest decks |
|---|---|---|
| blocks | 41.9 | the VCO's eight sweeps 12.1 and its mid and two varactor-load decks 3.6; the divider's 19 decks 9.5; the band drift's four decks 5.8; noise_isf 2.8; the cal hold's three decks 2.8; the model's decks 2.0; margin 1.8; the model's build 0.7 |
| loop | 46.8 | settling run 17.9 (527 cycles); ten cycles 6.3, their first run 3.5 and two operating-point decks 1.3 each; the VCO part 13.5; the model's decks 2.3; the model's build 0.5 |
| pump | 10.1 | six linearity decks 9.0 |
| spur | 3.2 a run (13 runs: 41 at the three corners and ten samples) | the two Kvco decks 1.5 |
| divmm | 0.8 to 1.9 a sample | |

With the flow's 19 CPU minutes and the logic bench's 2, the spec check holds about 370 CPU
minutes (the three corners), and the fault check about 160 more: the blocks bench again at every
corner under pump_mirror_slip (126), the pump bench under pfd_reset_no_delay (30) and the logic
bench: some 530 CPU minutes, 66 minutes of the 8 cores at best, against CI run 16's 75 and the
60 that CI aims under. The crowding costs besides: the divider's deck of moduli 19, 28, 23 and 24
took 40 s of CPU in the blocks bench of this run and 31 s alone on a machine at load 8 (the same
deck, commit 98fb98c); band 4's VCO sweep 1.56 min in the blocks bench, 1.27 near load 12.

What follows from it (the commits after 98fb98c): the band search's vcp hold and the band drift
(8.6 CPU minutes a corner, no model figure) leave the blocks bench for a bench of their own, hold,
which no fault reruns; the ten cycles' deck takes the first run's start state when its operating
point deck would be the same one (1.3 minutes a corner); the VCO's sweeps keep only the tank's two
nodes (8 % of each sweep, the same frequencies to the hertz: band 4 at tt, 1.20 against 1.30 CPU
minutes beside it); beyond its first deck (the loop bench's first three, the pump bench's two) a
bench starts another only while fewer than ten ngspice run on the machine (benches/spice.py,
room), so that the spec check's benches no longer crowd the 8 cores, and the blocks bench may
take up to eight when it runs alone (the fault check's last rerun); the noise part's ISF deck,
which needs only the VCO part's preset, starts beside the model's part instead of after it; the
loop bench runs its VCO part, the first link of its chain, at three.

## cml23 drawn (issue 10, the layout helper): commits 0d9033a to 9e4af61 (24 December, 02:30 to 04:10)

Magic, Netgen and KLayout runs are seconds: `make layout` 5 s (Magic in batch, 56 generated
devices); `signoff run signoff/cml23.toml --only drc,lvs,pex` 8 to 10 s; `signoff extract
signoff/cml23.toml cml23` 2 s; the fault cml23_spacing (patch, `make layout`, drc) 10 s.

The fmax bench (benches/cml23_fmax.sp, 22 transients of 60 input periods, one ngspice a corner),
`signoff sim signoff/cml23.toml cml23 --corner CORNER`, wall time beside other helpers' runs
(load 7 to 14):

| commit | corner | time | cml23_fmax |
|---|---|---|---|
| 3c0c19b (attempt 1) | tt_025C_1v80 | 118 s | 2.4 GHz |
| 3c0c19b | ss_125C_1v71 | 114 s | 0 |
| 6eda09d (attempt 2) | tt_025C_1v80 | 109 s | 2.6 GHz |
| 6eda09d | ss_125C_1v71 | 104 s | 0 |
| 3b6445b (attempt 3) | tt_025C_1v80 | 110 s | 3.4 GHz |
| 3b6445b | ss_125C_1v71 | 106 s | 0 |
| 3b6445b | ff_n40C_1v89 | 217 s | 3.2 GHz |

`signoff run signoff/cml23.toml -j 2`, whole, at aa661c7 (the layout of 3b6445b): 255 s, SIGNOFF
OPEN (lock, drc, lvs, pex, faults pass; spec open: cml23_fmax 3.4 / 0 / 3.2 GHz at tt / ss / ff,
the ss miss in signoff/pending); cml23.area_um2 15,344, cml23.wiring_fF 653.7. Again at 9e4af61
(the same drawing; the script's head and the fault's patch renewed): 254 s, the same verdict and
figures.

### cml23 drawn: the blocks bench on the extracted cell

`LAVSSC_JOBS=2 signoff sim signoff/lavssc.toml blocks --corner tt_025C_1v80 --out /tmp/lay/blk_tt`
at 3b6445b (cml23's [[cell]] layout key in signoff/lavssc.toml; the run's netlists/cml23.spice is
Magic's extraction): 03:15:11 to 03:47:58, 32.8 minutes at two ngspice (the bench takes six
unless LAVSSC_JOBS says otherwise). Against CI run 16 (clean clone of 2cd4b00, the schematic
cml23; no circuit has changed since) at tt, what moved by more than 0.3 %:

| figure | schematic (CI run 16) | extracted cml23 |
|---|---|---|
| vco_fmin_ghz / vco_fmax_ghz | 2.259 / 2.555 | 2.251 / 2.544 |
| kvco_lock_min / max, MHz/V | 89.6 / 114.4 | 88.7 / 112.6 |
| vco_swing_min_v, vco_rp_ohm | 0.2615, 226.8 | 0.2601, 225.9 |
| div_errors (fmin and 1.05 x fmax), div_fin_ghz | 0, 2.683 | 0, 2.671 |
| div_sweep_1.1x / 1.2x / 1.3x errors | 0 / 0 / 0 | 6 / 0 / 0 |
| div_fmax_ghz (highest clean) | 3.487 | 2.671 |
| div_mash_dev_ps (1.05 x fmax / fmin) | 2.557 / 2.632 | 2.471 / 2.849 |
| margin_c2c_in_mv | 68.2 | 77.0 |
| preset band / vctrl, V | 4 / 0.7277 | 3 / 0.8231 |
| loop_bw_mhz, lock_time_us | 1.044, 9.03 | 0.9999, 9.25 |
| rj_ps | 0.4069 | 0.4196 |

The VCO runs 8 to 11 MHz lower (the drawn cell's clock inputs: MIM top plates and their wiring,
about 14 fF a side, where the schematic had none), so the band search picks band 3 where it
picked 4 and the lock vctrl moves up. The divider still counts every modulus at fmin and at
1.05 x fmax, but the sweep above it loses 6 periods at 1.1 x (2.94 GHz, moduli 17 and 31) while
1.2 x and 1.3 x run clean: div_fmax_ghz falls from 3.487 to 2.671 GHz (not a row; the cause is not
found: the fmax deck's cell alone, p and modin held, divides cleanly from 2.2 to 3.4 GHz at tt).
The other rows of the run were met as in CI run 16 (vco_pn -114.1 against -115, a stretch row,
missed as before). Not run: the blocks bench at ss and ff on the extracted cell, and the loop,
spur and divmm benches (the lead's runs).

At ss: `signoff sim signoff/lavssc.toml blocks --corner ss_125C_1v71` at 1bbcb8c (main with
cml23's layout key, 04:10 to 04:28, 24 December, beside a loop bench and two `make lock-full`
runs): the VCO part gave 2.240 / 2.564 GHz (2.248 / 2.575 on the schematic in CI run 16) and the
preset band 3; the divider part stopped the bench: "div_phase: 2 rising edges of div, 3 needed for
the p timing", at 1.05 x the VCO's top, so every row after it went unmeasured. With the drawn cell
the configuration would fail at ss; cml23's layout key is therefore not in signoff/lavssc.toml
at the commit after it (signoff/pending, extracted-cml23-in-lavssc), and the benches of that
configuration simulate cml23's schematic, as before.

## Duty bench, issue 9 item 3: commit 4fbdc82 (24 December)

`signoff sim dccbench/lavssc-dcc.toml dcc --corner CORNER --at duty_in=45,55 --samples 0 -j 2
--out /tmp/dcc/runs/f_CORNER` (the same as `make dcc CORNER=...`), one corner after the other, two
ngspice at a time beside other helpers' runs (load 10 to 20 on 8 cores). Each run: the output
cml2cmos on the tank at the VCO part's smallest swing and the corrector, rtl/dcc_trim.sv under
Icarus with WAIT = 6 reference cycles, reset for 8, the final code settled for 6, 34 periods in
each window; the run stops by count after done. Every nominal search ended at its first step on a
disagreement (split 1, trim 100000), so each run held 0.285 us of transient. "CPU" is ngspice's
own transient analysis time (`rusage trantime`, printed in run.log); "wall" is the pair's.

| corner | duty_in | CPU | wall (pair) | duty_trimmed (farther output) | clk_out / clk_outb / differential | bo (corrector's input) | vc, chop = 1 | integrator's least margin |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 45 | 52.7 s | 54 s | 50.71 % (met) | 50.52 / 50.71 / 49.93 % | 41.64 % | 0.921-0.928 V | 114.0 mV (Xmt) |
| tt_025C_1v80 | 55 | 51.1 s | 54 s | 50.58 % (met) | 50.58 / 50.52 / 50.07 % | 62.17 % | 0.755-0.757 V | 112.6 mV (Xmt) |
| ss_125C_1v71 | 45 | 45.5 s | 47 s | 50.87 % (met) | 49.67 / 50.87 / 49.62 % | 27.06 % | 1.192-1.201 V | 70.4 mV (Xmt) |
| ss_125C_1v71 | 55 | 43.4 s | 47 s | 51.03 % (missed) | 51.03 / 50.82 / 50.34 % | 72.12 % | 0.432-0.447 V | -16.2 mV (Xm1) |
| ff_n40C_1v89 | 45 | 72.1 s | 75 s | 49.38 % (met) | 49.38 / 49.67 / 49.83 % | 42.83 % | 0.925-0.935 V | 143.3 mV (Xmt) |
| ff_n40C_1v89 | 55 | 69.6 s | 75 s | 49.47 % (met) | 49.47 / 49.55 / 49.94 % | 57.67 % | 0.789-0.794 V | 141.9 mV (Xmt) |

duty_pretrim equals duty_trimmed within 0.004 % in every nominal run (the code stayed at
mid-code). The input's duty at the buffer's pins read 44.99 / 55.01 %. At 2.3 to 3.4 minutes of
CPU a microsecond of transient, a search of four steps (0.645 us) takes about 2 minutes and one
of six (0.88 us) 2.6-2.7 (the mismatch samples below): over the 1.5 minutes a run that CI's 26 duty runs allow, so the
bench stays outside CI (miss-dcc-bench-time).

Mismatch, two samples at tt, commit ae1b68a (the same cells and counts; the deck without the
rusage line): `signoff sim ... --corner tt_025C_1v80 --at duty_in=45,55 --samples 2 -j 2 --out
/tmp/dcc/runs/mm2`, 6 minutes 16 seconds of wall and 8 minutes 20 seconds of user time for its six
runs (two nominal, four samples). duty_trimmed 50.54 / 50.53 % (45 % in, samples 1 / 2) and
50.54 / 50.36 % (55 % in); duty_pretrim 50.54 / 50.97 / 50.61 / 50.78 %; the searches of sample 2
at 45 % and of both samples at 55 % ran four steps (48.5 reference cycles, codes 36, 28, 36),
the others one.

Mismatch, ten samples at tt, commit 4fbdc82: `signoff sim dccbench/lavssc-dcc.toml dcc --corner
tt_025C_1v80 --at duty_in=45,55 --samples 10 -j 2 --out /tmp/dcc/runs/mm10` (the same as `make dcc
SAMPLES=10`), 15 minutes 58 seconds of wall and 30 minutes 4 seconds of user time for its 22 runs
(two nominal, twenty samples), 03:21 to 03:37 (24 December). A search's steps are (search cycles
- 0.5) / 12.

| duty_in | sample | steps | CPU | duty_pretrim | duty_trimmed | code | vc, chop = 1 | least margin |
|---|---|---|---|---|---|---|---|---|
| 45 | 1 | 1 | 51.0 s | 50.54 % | 50.54 % | 32 | 0.928-0.935 V | 114.4 mV |
| 45 | 2 | 4 | 111.6 s | 50.97 % | 50.53 % | 36 | 0.917-0.932 V | 118.0 mV |
| 45 | 3 | 4 | 110.9 s | 51.08 % | 51.19 % (missed) | 28 | 0.886-0.904 V | 118.6 mV |
| 45 | 4 | 6 | 163.9 s | 50.80 % | 50.90 % | 31 | 0.917-0.937 V | 114.6 mV |
| 45 | 5 | 3 | 98.8 s | 51.35 % | 50.59 % | 40 | 0.929-0.942 V | 113.9 mV |
| 45 | 6 | 1 | 54.3 s | 50.60 % | 50.60 % | 32 | 0.904-0.911 V | 116.5 mV |
| 45 | 7 | 4 | 124.0 s | 50.76 % | 51.03 % (missed) | 28 | 0.923-0.943 V | 108.8 mV |
| 45 | 8 | 1 | 51.8 s | 50.68 % | 50.68 % | 32 | 0.894-0.901 V | 114.9 mV |
| 45 | 9 | 1 | 56.3 s | 50.71 % | 50.72 % | 32 | 0.934-0.941 V | 116.0 mV |
| 45 | 10 | 1 | 52.3 s | 50.15 % | 50.15 % | 32 | 0.878-0.886 V | 105.1 mV |
| 55 | 1 | 4 | 112.7 s | 50.61 % | 50.54 % | 28 | 0.746-0.764 V | 112.7 mV |
| 55 | 2 | 4 | 111.3 s | 50.78 % | 50.36 % | 36 | 0.742-0.758 V | 116.3 mV |
| 55 | 3 | 6 | 154.0 s | 51.17 % | 50.85 % | 29 | 0.665-0.694 V | 116.5 mV |
| 55 | 4 | 1 | 50.7 s | 50.77 % | 50.77 % | 32 | 0.763-0.764 V | 113.7 mV |
| 55 | 5 | 3 | 89.4 s | 51.16 % | 50.66 % | 40 | 0.756-0.767 V | 112.6 mV |
| 55 | 6 | 1 | 51.2 s | 50.66 % | 50.66 % | 32 | 0.737-0.738 V | 115.1 mV |
| 55 | 7 | 5 | 131.6 s | 50.82 % | 50.65 % | 30 | 0.748-0.766 V | 107.7 mV |
| 55 | 8 | 1 | 48.9 s | 50.65 % | 50.65 % | 32 | 0.715-0.716 V | 113.4 mV |
| 55 | 9 | 1 | 52.9 s | 50.56 % | 50.56 % | 32 | 0.773-0.776 V | 114.6 mV |
| 55 | 10 | 1 | 55.3 s | 50.07 % | 50.07 % | 32 | 0.688-0.690 V | 103.7 mV |

The nominal runs of this set repeat those above (57.8 and 57.6 s of CPU here). The differential
duty (out above outb) went from 49.21-50.41 % before the trim to 49.66-50.23 % after it; each
output stays about 0.5-0.7 % above 50 % at tt, the drivers' common error, which the trim does not
see. duty_trimmed_mismatch 50.07-51.19 %, two of twenty outside 49-51.

The post script's search window (commit b5484dc: vc, chop and the margins written by the deck,
measured in benches/dcc_post.py) gave the same DR-8 and R-8 figures as the deck's own
measurements of 4fbdc82 at ss (1.1921-1.2010 V, 70.43 mV; 0.4319-0.4474 V, -16.167 mV), 55.6 s of
wall for the pair; the window is about 4.6 MB a run.

Power of the output path, scratch deck at tt (the tank at the VCO part's smallest swing, 50 % in,
trim 100000, chop 0, average over 60-80 ns): buffer 1.59 mW and corrector 3.44 mW with the cells
of 98fb98c, 2.02 and 4.72 mW with those of ae1b68a (+1.7 mW: the two adjust stages, the stronger
cross-coupled pair and the filters' 2.5 k inputs, about 0.3 mW a side). Not the loop bench's
power_mw, which the lead runs.


Blocks bench, buf and margin parts at ss after the cells' changes: `benches/dev.sh ss
/tmp/dcc/blk_ss python3 benches/bench.py part vco buf margin` at commit b96c8fd (the cells of
ae1b68a), two ngspice, 8 minutes 58 seconds of wall and 16 minutes 33 seconds of user time, 03:39
to 03:48 (24 December). buf_duty_2g34 / 2g46 51.20 / 50.98 % (48.82 / 47.66 % in CI run 13 with
the old buffer), buf_delay 371.8 / 369.6 ps, buf_swing 0.1689 V at a common mode of 0.7814 V,
buf_dcc_cin_ff 15.27; margin_dcc_int 65.8 mV (99.9 in CI run 13), margin_c2c_in 85.9 mV (not this
cell's). tt and ff were not run for these parts.

Finals at P 15.4 um, commit c03c607: the same nominal runs (`--out /tmp/dcc/runs/h_CORNER`),
57.7 / 51.0 / 70.3 s of wall for the pairs at tt / ss / ff.

| corner | duty_in | CPU | duty_trimmed (farther output) | clk_out / clk_outb / differential | bo | vc, chop = 1 | integrator's least margin |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 45 | 56.0 s | 50.41 % (met) | 50.24 / 50.41 / 49.93 % | 41.64 % | 0.9206-0.9280 V | 109.0 mV |
| tt_025C_1v80 | 55 | 52.6 s | 50.31 % (met) | 50.31 / 50.23 / 50.07 % | 62.17 % | 0.7554-0.7572 V | 107.5 mV |
| ss_125C_1v71 | 45 | 49.0 s | 49.31 % (met) | 49.31 / 50.43 / 49.65 % | 27.06 % | 1.1924-1.2012 V | 63.8 mV |
| ss_125C_1v71 | 55 | 47.4 s | 50.61 % (met) | 50.61 / 50.37 / 50.36 % | 72.12 % | 0.4327-0.4481 V | -6.6 mV (Xm1) |
| ff_n40C_1v89 | 45 | 63.4 s | 49.17 % (met) | 49.17 / 49.46 / 49.83 % | 42.83 % | 0.9252-0.9347 V | 139.4 mV |
| ff_n40C_1v89 | 55 | 67.5 s | 49.26 % (met) | 49.26 / 49.34 / 49.94 % | 57.67 % | 0.7892-0.7938 V | 138.0 mV |

Every search ended at its first step on a disagreement, at mid-code.

Mismatch, ten samples at tt with the finals at P 15.4 um, commit c03c607: `signoff sim
dccbench/lavssc-dcc.toml dcc --corner tt_025C_1v80 --at duty_in=45,55 --samples 10 -j 2 --out
/tmp/dcc/runs/mm10b` (`make dcc SAMPLES=10`), 18 minutes 50 seconds of wall and 33 minutes 33
seconds of user time for its 22 runs, 03:52 to 04:11 (24 December), beside a heavier load than
the first set's (the same searches took 2 to 44 % more CPU).

| duty_in | sample | steps | CPU | duty_pretrim | duty_trimmed | code | vc, chop = 1 | least margin |
|---|---|---|---|---|---|---|---|---|
| 45 | 1 | 1 | 52.0 s | 50.27 % | 50.27 % | 32 | 0.928-0.935 V | 109.3 mV |
| 45 | 2 | 4 | 117.8 s | 50.67 % | 50.24 % | 36 | 0.917-0.932 V | 112.9 mV |
| 45 | 3 | 4 | 120.6 s | 50.81 % | 50.90 % | 28 | 0.886-0.904 V | 113.4 mV |
| 45 | 4 | 6 | 174.1 s | 50.50 % | 50.61 % | 31 | 0.917-0.937 V | 109.3 mV |
| 45 | 5 | 3 | 101.1 s | 51.05 % | 50.32 % | 40 | 0.929-0.942 V | 108.8 mV |
| 45 | 6 | 1 | 53.0 s | 50.32 % | 50.32 % | 32 | 0.904-0.911 V | 111.3 mV |
| 45 | 7 | 4 | 146.9 s | 50.49 % | 50.73 % | 28 | 0.923-0.943 V | 103.5 mV |
| 45 | 8 | 1 | 68.1 s | 50.38 % | 50.38 % | 32 | 0.894-0.901 V | 109.7 mV |
| 45 | 9 | 1 | 75.0 s | 50.43 % | 50.43 % | 32 | 0.934-0.941 V | 110.9 mV |
| 45 | 10 | 1 | 75.4 s | 49.70 % | 49.71 % | 32 | 0.878-0.886 V | 100.0 mV |
| 55 | 1 | 4 | 147.2 s | 50.35 % | 50.23 % | 28 | 0.747-0.764 V | 107.6 mV |
| 55 | 2 | 4 | 135.8 s | 50.49 % | 50.09 % | 36 | 0.742-0.758 V | 111.2 mV |
| 55 | 3 | 6 | 190.0 s | 50.89 % | 50.56 % | 29 | 0.665-0.694 V | 111.4 mV |
| 55 | 4 | 1 | 56.2 s | 50.50 % | 50.50 % | 32 | 0.763-0.765 V | 108.3 mV |
| 55 | 5 | 3 | 118.8 s | 50.85 % | 50.40 % | 40 | 0.756-0.767 V | 107.5 mV |
| 55 | 6 | 1 | 65.1 s | 50.39 % | 50.39 % | 32 | 0.737-0.738 V | 110.0 mV |
| 55 | 7 | 5 | 167.6 s | 50.56 % | 50.36 % | 30 | 0.748-0.766 V | 102.4 mV |
| 55 | 8 | 1 | 66.7 s | 50.38 % | 50.38 % | 32 | 0.715-0.716 V | 108.2 mV |
| 55 | 9 | 1 | 59.7 s | 50.28 % | 50.28 % | 32 | 0.773-0.776 V | 109.5 mV |
| 55 | 10 | 1 | 63.3 s | 49.64 % | 49.64 % | 32 | 0.688-0.690 V | 98.6 mV |

duty_trimmed_mismatch 49.64-50.90 % (met, all twenty within 49-51); duty_pretrim (stretch)
49.64-51.05 %, one outside (sample 5 at 45 % in). The differential duty went from 49.22-50.41 %
to 49.66-50.24 % with the trim. The nominal runs of this set repeat those above (60.1 and 58.9 s).

After the merge of main into the branch (commit 2848957), the tt pair again (`--out
/tmp/dcc/runs/m_tt`): 50.41 / 50.31 %, the same figures, 54 s of wall.

## Design runs of the loop bench after the merges: commit d4bd28a (24 December, 04:39 to 05:16)

`signoff sim signoff/lavssc.toml loop --corner NAME`, the three corners side by side from one
clone of d4bd28a (the settling run's step mended, the MASH's second stage pipelined, the output
buffer and corrector of the duty helper, the machine's bound on ngspice runs), beside two `make
lock-full` runs (load 8 to 10). CPU from the sampler of "Where CI's time goes".

| corner | whole bench | CPU | settling run | ten cycles: first runs + deck | result |
|---|---|---|---|---|---|
| tt_025C_1v80 | 28 min | 55.6 min | 468 cycles, 19.7 min (last charge 0.162 fC) | 5.3 + 9.8 min | locked, phase_err_ps 7.278, count_ok and sign_ok 1, zero_charge_err_ps +13.97, step_err_pct 2.397, 14.83 mW |
| ss_125C_1v71 | 28 min | 55.7 min | 562 cycles, 20.9 min (0.081 fC) | 8.2 (two first runs) + 7.6 min | locked, 5.153 ps, count_ok and sign_ok 1, zero_charge_err_ps -1.538, step_err_pct 2.93, 12.89 mW |
| ff_n40C_1v89 | 37 min | 62.2 min | 373 cycles, 17.2 min (0.0085 fC) | 13.1 (two first runs) + 11.6 min | locked, 4.883 ps, count_ok and sign_ok 1, zero_charge_err_ps +9.257, step_err_pct 1.417, 19.18 mW |

The settling runs stop sooner than in CI run 16 (527 / 682 / 408 cycles) since their step at the
PFD is now 0.5 ns, not about 0.8. The settling deck at tt, the same deck as in the design run of
79db1b3 (468 cycles both), took 19.3 minutes of CPU here against 15.9 there, with one loop
bench on the machine: the crowding again. The ten cycles' deck holds the duty helper's output
path (four adjust stages, stronger drivers): 9.7 CPU minutes at tt against 5.2 at 79db1b3.

## CI run 17: clean clone of commit d4bd28a, empty HOME, 05:17 to 06:39 (24 December)

`bash .ci/run` (/work/dev/ci.sh: clean clone, copy of the shared folder beside it, empty HOME,
CI=true) with two `make lock-full` ngspice reniced to 19 beside it. **Red: rc 2 after 81
minutes.** signoff/cml23.toml: SIGNOFF OPEN (cml23_fmax 0 GHz at ss, pending; drc, lvs, pex, the
fault passed). signoff/lavssc.toml: SIGNOFF FAIL, spec 3,588 s (51 of 57 items), faults 1,244 s
(3 of 3 caught): div_errors_mismatch read 1 wrong period in sample 6 at tt and was not in
signoff/pending (failure note "div: one wrong period under mismatch after the output buffer
grew"); its row is there at the next commit. Every other open item was pending. 558 measurement
tests passed (52 s). The flow's rows met: setup +0.1191 ns, hold +0.0778 ns, 0 route violations
(7.9 minutes).

| bench | runs | start - end |
|---|---|---|
| blocks | tt / ss / ff | 05:19 - 06:18 (the VCO part ended only at 06:04 to 06:10: niced and held to one deck by the machine's bound while the loop benches ran) |
| spur | 3 corners, 10 samples | 05:19 - 05:30 |
| loop | tt / ss / ff | 05:26 - 05:53 / 05:53 / 06:12 |
| logic, flow | | 05:30 - 05:31, 05:30 - 05:38 |
| hold | tt / ss / ff | 05:31 - 06:11 |
| pump | tt / ss / ff | 05:53 - 06:06 |
| divmm | 10 samples | 06:00 - 06:13 |

CPU of the run's processes (the sampler of "Where CI's time goes"): 418 CPU minutes in its
first 56 minutes, 7.5 of the 8 cores: the run was bound by CPU throughout. Loop benches 169
(56 a corner: the ten cycles' deck with the new output path, and the crowding), blocks about
110, spur 43, pump 36, hold 33, divmm 23, cml23 8. The machine's bound on ngspice runs did not
shorten the run: it held the niced blocks benches to one deck while the loop benches ran, so
that they became the spec check's tail, and the decks still ran about a fifth slower than on a
quiet machine. CI's 60 minutes need the spec check's CPU cut by about a third, or fewer runs:
the loop bench's VCO part repeats the blocks bench's (about 14 CPU minutes a corner), the ten
cycles' output path costs 4.5 more a corner since the corrector grew, and the fault check's
blocks reruns (two corners at a time, then the third alone) take 20 minutes.

## make lock-full at tt and ss: commit 98fb98c, from 02:13 (24 December), unfinished

`make lock-full CORNER=tt_025C_1v80` and `CORNER=ss_125C_1v71`, each in its own worktree of
98fb98c (before the settling run's step was mended: the step reaches the PFD as about 0.8 ns),
one ngspice each, nice 0 until 05:17 and nice 19 beside CI run 17 until 06:40. Their
all-transistor settling decks started at 02:28 and at 06:41 held 166.6 (tt) and 165.7 (ss) CPU
minutes, no figure printed yet: unfinished when this session's record was written, so no
lock-full figure and no lock-full comparison of the model (issue 9, item 4) stand from them.

## Output buffer and duty bench, issue 22 items 1 and 2: commits 01c5cd2 to b773528 (24 December)

The helper of the output buffer (R-18), one or two ngspice at a time beside five other helpers
(load 8 to 11 on 8 cores). "user" is /usr/bin/time's user time of the whole command (ngspice,
Icarus, the post script); ngspice's own "Transient analysis time" in each run.log read 20-40 %
above it under this load and is not used for CPU here.

The buffer (circuits/cml2cmos.spice) and its figures:
- buf part at tt with the vco part before it: `benches/dev.sh tt DIR python3 benches/bench.py part
  vco buf` at 5194b8b's cells, 14:58 to 15:12: buf_duty_2g34 / 2g46 50.32 / 50.41 %,
  buf_duty_gain -0.114 (out 50.81 / 49.68 % at 45.03 / 54.98 % in), vco_swing_min_v 0.2591 V.
- buf and margin parts at ss and ff, the margin part at tt, with the vco figures given (the duty
  bench's deck's tank at ss / ff, design runs of 3861947; tt from the run above): scratch driver
  build/dev/buf/part_with.py under benches/dev.sh at 5194b8b, two ngspice: ss buf + margin 2 min 26 s
  of wall and 3 min 49 s of user, tt margin 1 min 51 s of wall, ff buf + margin 2 min 57 s of wall
  and 4 min 14 s of user. ss: buf_duty 50.88 / 50.85 %, gain -0.178; ff: 49.54 / 49.68 %, gain
  +0.061. margin_dcc_vc_place 40.1 / 37.1 / 35.6 % at ss / tt / ff (the corrector at 1.8 pF).
- bufmm, ten samples at tt: `signoff sim signoff/lavssc.toml bufmm --corner tt_025C_1v80
  --samples 10 -j 2` at b60e095: 267 s of user, 140 s of wall (27 s a sample, two decks of 22
  ns); buf_duty_2g40_pct 48.68-50.79 % (sigma 0.67), buf_duty_mismatch met.

The margin part again at b773528 (the integrator at 3.6 pF), the same driver and vco figures, two
ngspice: ss 139 s of user and 144 s of wall, tt 150 / 142 s, ff 157 / 135 s; margin_dcc_int_mv
63.1 / 125.4 / 166.9 mV, vc 0.846 / 0.848 / 0.862 V in the integrator's output range 0.370-1.558 /
0.363-1.670 / 0.357-1.775 V, margin_dcc_vc_place 40.1 / 37.1 / 35.6 % at ss / tt / ff (the same
as at 1.8 pF: a DC figure).

The duty bench, now in signoff/lavssc.toml: `signoff sim signoff/lavssc.toml dcc --corner CORNER
--at duty_in=45,55 --samples 0|10 -j 2` at b773528 (integrator 3.6 pF, reset 4 reference cycles):

| corner | runs | user | wall | duty_trimmed | duty_pretrim | search steps | bo | vc at chop = 1 | integrator's least margin |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2 nominal + 20 samples | 1612 s (73 s a run) | 18 min 38 s | 50.32 / 50.34 % nominal; 49.94-50.71 % over the samples | 49.93-50.72 % | 17 runs 1, five 4-5 | 48.6-52.0 % | 0.833-0.877 V | 100.0 mV (Xmt) |
| ss_125C_1v71 | 2 | 279 s (140 s a run) | 3 min 0 s | 50.54 / 50.53 % | 50.46 / 50.45 % | 6 and 6 (code 31) | 51.84 / 49.80 % | 0.838-0.860 V | 64.7 mV (Xmt) |
| ff_n40C_1v89 | 2 | 106 s (53 s a run) | 1 min 4 s | 49.20 / 49.21 % | 49.20 / 49.21 % | 1 and 1 | 49.37 / 49.82 % | 0.861-0.869 V | 140.2 mV (Xmt) |

Per run, by the search's length (transient CPU as ngspice printed it, for the spread): one step
(0.245 us of transient) 54-102 s at tt, 58-61 s at ff; four to six steps (0.605-0.845 us) 153-233 s
at tt, 173-176 s at ss. CI's 26 duty runs (this table's): 1997 s of user, 33 minutes; with bufmm's
ten samples 38 minutes.

Before the capacitor (1.8 pF, commits 13056ff and b60e095, the same commands): the ss runs held a
limit cycle (failure note "dcc: the corrector's loop oscillates at ss near a 50 % input"); tt
nominal and ten samples at b60e095 (reset 8, 0.285 us a one-step run) took 1819 s of user and
16 min 30 s of wall for 22 runs, duty_trimmed_mismatch 49.94-50.71 %; the first buffer's runs at
b3d5aaf (tt 45 %, reset 8) 71.5 s of transient CPU for 0.285 us, as the new buffer's.

## The static offset and the phase-domain twins (issue 22 items 3 and 4, R-20, R-21): commits b3d5aaf to 1dee80c (24 December, 14:49 onwards)

Runs on branch wip-loop, nice 5, at most two ngspice of this helper at once, beside five helpers'
runs (load 7 to 11 on the 8 cores); wall times, each deck one ngspice thread at 70-96 % of a core.
"Scratch driver": benches/parts/loop.py's settle() or cycles() called alone through benches/dev.sh
tt, the VCO part's figures read from the tt loop run's vco decks' logs (a driver in build/, not
committed).

| run | what | wall | result |
|---|---|---|---|
| `signoff sim signoff/lavssc.toml loop --corner tt_025C_1v80` at b3d5aaf | VCO part, then the ten cycles (first run, operating point, deck) | 14:49 - 15:25 (VCO part 7 min; ten cycles' first run and deck 26 min) | ten cycles: errors -685.3 to +109.5 ps, line through them +13.97 ps; the settling run stopped: its first run took the phase-domain twin files edited while the bench ran (the decks include behav/ by path), not a figure |
| scratch driver, settle(), b3d5aaf (waveform twins, 10 steps a VCO period) | settling run, tt | 24.45 min (first run 0.35) | settled after 468 cycles, last charge +0.162 fC, phase_err_ps 7.278, locked; 516 time points a reference period; settled window (cycles 449-468): mean error +7.187 ps, mean charge +0.1792 fC, static offset +6.244 ps; step_err_pct 2.407 (benches/parts/agree.py on the run with tests/cases/model_params_tt_025C_1v80.txt) |
| scratch driver, settle(), d2e9f82 (phase-domain twins, pilot node, largest step 200 ps) | settling run, tt, same preset and step | 19.34 min (first run 0.44) | settled after 489 cycles, last charge +0.012 fC, phase_err_ps 6.816, locked; 419 time points a reference period; settled window (cycles 470-489): mean error +6.725 ps, mean charge +0.1222 fC, static offset +6.082 ps; step_err_pct 2.512 (same parameter file); div's 20-80 % rise 46.71 ps (46.87 with the waveform twins) |
| scratch driver, cycles(), b3d5aaf with the MASH's reset released at 20 ns | ten cycles, tt, the MASH's start one divider cycle later | 15:26 - 15:45 | errors -295.6 to +512.4 ps, line through them +1.35 ps (12.6 ps from the unshifted run) |
| `signoff sim signoff/lavssc.toml pump --corner tt_025C_1v80` at f3b4646 (LAVSSC_JOBS=1) | pump bench | 15:47 - 16:03 | pfd_zero_charge_0v4 / mid / 1v3 = +3.367 / -0.627 / -2.105 ps (vcp 0.389 / 0.889 / 1.289 V at the end); pfd_ref_rise 46.12, pfd_div_rise 46.18 ps |

The phase-domain twins cost 2.37 s of wall a settled cycle at tt against 3.13 s for the waveform
twins: 24 % less, 5.1 minutes on this run, not the factor that removing the 2.4 GHz waveform
suggested. Time points a reference period, in 0.5 ns bins from the source's ref edge (cycles
3.0-3.5 us): the waveform twins had 12 a bin between the edges (the 41.7 ps largest step), the
phase-domain twins 2-3 (200 ps); but the edges' own points (ref's and div's edges at the PFD, the
pump's pulses and reset, the receiver, div's falling edge through the output stage) are about 380
a period with the new twins against about 260, partly the pilot node's (its 0.6 VCO cycle before
f3's rising edge) and partly steps regrown from shorter ones. What is left of the settling run's
cost is the transistor blocks' edges, not the VCO. The phase error of the two runs differs by less
than 0.9 ps at every cycle (docs/plots/twins_tt_025C_1v80.png, benches/plot_twins.py); the new
twins' charge per cycle carries 0.053 fC rms of simulator noise about a smooth curve over the
last 40 cycles (the waveform twins' 0.0005), which moved the end of settling by 21 cycles.

The same at ss_125C_1v71, the whole bench on the phase-domain twins:
`signoff sim signoff/lavssc.toml loop --corner ss_125C_1v71` at f3b4646 (LAVSSC_JOBS=2, nice 5,
load 10 to 11), 15:52 - 16:35, 43 minutes whole: the settling run 28.01 minutes (about 19.5 of
CPU: 17.1 at 24.7 minutes of wall) for 559 cycles, settled (last charge +0.160 fC), phase_err_ps
5.460, locked, 386 time points a reference period, 0.013 fC rms of simulator noise on the last
40 cycles' charge; the ten cycles' two first runs 12.34 and their deck 11.33 minutes beside it;
step_err_pct 2.839, zero_charge_err_ps +4.419 (settle_mean_err_ps +5.358, settle_mean_q_fc
+0.1783), cycles_line_zero_err_ps -1.538, locked 1, power 12.89 mW. The design run of d4bd28a
(waveform twins, load 8 to 10) took 20.9 minutes of wall for 562 cycles at ss: at these loads the
two cannot be told apart, and no waveform-twin run at ss was made beside this one. ff_n40C_1v89
was not run on the phase-domain twins.

## CI's cost (issue 22, items 4 and 5; R-21): commits b3d5aaf to ff887ba (24 December, 14:53 to 16:37)

**How CPU is counted from 1f6778b on.** benches/spice.py reaps each deck's ngspice with
os.wait4 and writes its user and system seconds, its part and its wall time to cpu.log in the
bench's run folder; benches/bench.py adds, at its end (passed or failed), the bench's whole
process with every process it waited for (getrusage: ngspice, the model's Verilator builds and
runs). `python3 benches/cpu_table.py FOLDER [--parts]` tables a signoff run folder by bench and
corner, the fault check's reruns apart (a deck bench, which signoff runs itself: ngspice's own
transient time, `rusage trantime`, as the duty bench prints it). .ci/run prints that table for
each configuration and then its own total, the CPU of every process it waited for
(/proc/$$/stat: utime, stime, cutime, cstime), passed or failed, its exit status unchanged.

**The blocks bench at tt, one ngspice.** `LAVSSC_JOBS=1 nice -n 5 signoff sim
signoff/lavssc.toml blocks --corner tt_025C_1v80` at b3d5aaf, 14:53 to 15:35, beside other
helpers' runs (load 5 to 11 on the 8 cores): 41.5 minutes of wall, **41.0 CPU minutes** (user
2,433.9 s, system 27.1 s: /usr/bin/time -v around the signoff sim; 98 % of one core). It started
before cpu.log existed: each deck's CPU was read from /proc every second by a sampler outside the
project (by run folder); the first three VCO sweeps, which ran before the sampler, and the decks
too short for it are their logs' wall times (marked *), within a few seconds of their CPU on one
ngspice. Figures as in CI run 17 (vco_fmin 2.259 GHz, loop_bw 1.045 MHz, rj 0.4068 ps; vco_pn
-114.3 dBc/Hz, the stretch row missed as before; every other row met at tt).

| part | CPU minutes at tt | its decks |
|---|---|---|
| vco | 17.2 | eight band sweeps 12.6 (1.41 to 1.75 each; b0-b2 *), vco_mid 1.51, the varactor-load decks vco_cvar_0v4 1.61 and vco_cvar_1v3 1.54 |
| div | 11.1 | static moduli at 1.05 x fmax 3.50 (four decks 0.87-0.89) and at fmin 3.13 (0.73-0.85), MASH 0.87 and 1.09 (fmin), sweeps 1.1 / 1.2 / 1.3 x 1.47, window 0.52, phase 0.28 and 0.26 |
| margin | 3.2 | margin_dcc_50 1.23, margin_dcc_45 0.95, margin_dcc_55 0.93, margin_c2c 0.07 |
| noise | 3.0 | noise_isf 2.94, the .noise decks 0.06 |
| model | 3.6 | model_dz 1.26, pump_pfd 0.94, model_div 0.20, pump_dc 0.05, model_lpf 0.01 *; the model's Verilator build 1.1 (cc1plus); its two runs under 0.1 |
| cal (forcing impedance) | 1.4 | cal_rout 1.36 |
| buf | 0.9 | four decks 0.20-0.24 |
| bias | 0.1 | bias_consumers 0.03, three start-up ramps * |
| all | 41.0 | decks 39.3, the rest (the model's build and runs, Python) 1.7 |

**The blocks bench at ss, one ngspice, from its cpu.log.** `LAVSSC_JOBS=1 nice -n 5 signoff sim
signoff/lavssc.toml blocks --corner ss_125C_1v71` at 9f828c6, 15:42 to 16:16 (load 7 to 10): 34.0
minutes of wall, **34.3 CPU minutes** (cpu.log's bench line; /usr/bin/time around the signoff sim
34.4); figures as in CI run 17 (loop_bw 0.9307 MHz, rj 0.4337 ps; vco_pn -113.8 dBc/Hz, the
stretch row missed as before). By part (`python3 benches/cpu_table.py build/signoff/blocks_ss
--parts`): vco 15.0 (eight band sweeps 11.4, 1.34 to 1.56 each; vco_mid 1.16; the varactor-load
decks 1.16 and 1.31), div 10.0 (16 decks), noise 2.6 (noise_isf 2.49), margin 2.1, model 1.8 in
decks (pump_pfd 0.88, model_dz 0.73, model_div 0.18) and about 1 beside them (its build and runs),
buf 0.8, cal_rout 0.8, bias 0.1; decks 33.2, the rest 1.1.

**The blocks bench at ff, stopped.** The same at ff_n40C_1v89, at ff887ba, 16:17 to 16:37 (load
10 to 11), stopped by hand after its VCO part so as to end before the session's stop: no figure
judged. Its cpu.log (decks only, no bench line, as for any bench that is stopped): the VCO part
16.9 CPU minutes (eight band sweeps 12.7, 1.50 to 1.73 each; vco_mid 1.35; the varactor-load decks
1.37 and 1.41), cal_rout 0.97, the divider's two phase decks 0.39.

**The spur bench at tt, cpu.log end to end.** `LAVSSC_JOBS=1 nice -n 5 signoff sim
signoff/lavssc.toml spur --corner tt_025C_1v80 --samples 0` at 6685499, 15:37 to 15:41: 3.6
minutes of wall; cpu.log's bench line 214.5 s (3.6 CPU minutes), its seven decks 3.57 (spur_lock
1.32, spur_kvco_b3 0.85, spur_kvco_b4 0.81); ref_spur -133.3 dBc as in CI run 17.

**The fault that moves a model row (item 4).** pump_mirror_slip (fails = "spec:loop_bw") reruns
the blocks bench at the three corners: 41.0 CPU minutes at tt and 34.3 at ss, about 115 in all
with ff not run here (CI run 17: about 126, crowded). Every row of the model (loop_bw, phase_margin, rj, ssc_spread, ssc_rate,
lock_time, ssc_peak_drop, vco_pn) is a figure of the blocks bench by its locked name, so no other
circuit fault reaches a model row on a shorter bench: the loop bench's model_agreement reruns a
bench of 56 CPU minutes a corner, and the logic bench's rows take the model's committed parameter
tables, which no circuit fault moves. Within the blocks bench, the parts that feed neither a
locked row nor the model are buf and margin (4.1 CPU minutes at tt) and the bias part's consumer
currents (0.03); div (div_errors), bias (bias_start), vco, noise (rj, vco_pn) hold locked rows,
and cal's forcing impedance is the model's r_cal. A bench of their own for buf and margin would
save their 4.1 (tt) and 2.9 (ss) CPU minutes a corner in the fault check, about 10 in all, and
spend, in the spec check, the VCO decks that they read (the eight band sweeps for the smallest
swing and vco_mid for margin's common mode: 14.1 at tt, 12.6 at ss, 14.1 at ff) at every corner, about 41:
some 30 more in all. Not done; the configuration's benches are unchanged and the fault's comment
says what it costs.

**CI's expected CPU with the duty bench in.** CI run 17 ran 81 minutes bound by CPU (7.5 of the
8 cores on average: about 600 CPU minutes; the 530 of "Where CI's time goes" add up single runs
before the crowding, which slows every deck by about a fifth). Against that:

| change | CPU minutes | from |
|---|---|---|
| CI run 17 | about 600 | 81 minutes x 7.5 cores ("CI run 17") |
| the duty bench in CI: 26 runs (45 and 55 % at three corners; ten samples at tt, 45 and 55 %; duty_pretrim reads the same runs) | + 39 (21 to 83) | 1.5 a run over the 22 tt runs of c03c607, 0.8 to 3.2 a run (signoff/pending, miss-dcc-bench-time) |
| bufmm, ten samples | + 2 | about 10 s a sample (the buffer helper's configuration comment) |
| buf's duty-gain decks in the blocks bench, spec and fault checks | + about 3 | four decks of about 0.2 at tt here; two to four more a corner, six runs |
| crowding on the additions (a fifth) | + 9 | as above |
| the settling run's VCO twin in the phase domain (the loop helper) | - up to 70 | the settling runs took 19.7 / 20.9 / 17.2 CPU minutes at d4bd28a, 58, a fifth more crowded |
| expected | about 583 to 653 | |

75 minutes on 8 cores at CI run 17's 7.5 busy cores is about 560 CPU minutes: the duty bench
fits only if the loop helper's change removes most of the settling runs' CPU and something more
goes. What this branch measured as further levers, for whoever owns them: the fault
pfd_reset_no_delay reruns the whole pump bench (about 10 CPU minutes a corner, 9 of them its six
linearity decks) for a row (pfd_reset) that needs only its paths and PFD decks: a bench of their
own would cut its reruns from about 30 to about 5 CPU minutes, for the paths deck run twice in the
spec check; the loop bench's VCO part repeats the blocks bench's sweeps (13.5 CPU minutes a corner
in "Where CI's time goes").

**The set-up on a fresh clone (item 5).** `git clone /work/wt-cicost /tmp/newcomer-1/lavssc` at
fa42d25, /work/shared copied beside it, run under `env -i HOME=<empty folder>
PATH=/usr/local/bin:/usr/bin:/bin`: `make unit` made build/venv from requirements.txt
(/usr/bin/python3 3.13.5) and passed 563 tests in 65 s, 1 minute 29 s in all; after it `make -n
unit` runs pytest alone (the stamp). `make run` then built the RTL and cml23's layout and started
the loop bench, whose bench.py ran under build/venv/bin/python3 (its PATH led by the venv's bin,
read from /proc); it was stopped at its first VCO deck. The lock copy is as before: the locked
limits are committed copies, which signoff's lock check compares with ../shared/lock; neither
.ci/run nor the Makefile copies them.

## cml23 schematic and bench (issue 21, items 2 and 3's sizing): commits 2af2ade and cd2262b (24 December)

The bench benches/cml23_fmax.sp with benches/cml23_fmax_post.py, as signoff/cml23.toml runs it,
on cml23's schematic with its wire loads (a scratch configuration, build/cml23_sch.toml of this
worktree: signoff/cml23.limits.toml, schematic circuits/cml23.spice, no layout): `signoff sim
build/cml23_sch.toml cml23 --corner CORNER`, one ngspice, nice 5, beside the other helpers' runs
(load average 7-11 on the 8 cores). 32 transients a corner: 20 held (ten frequencies x two
swings, 100 input periods each), 6 in the divider's chain (three frequencies x two swings, 446
input periods), 6 of the swing search at fmin (100 input periods). Times read from the run
folder's files; each run's operating point takes 3-4 s of it (ngspice's gmin stepping).

| corner | commit (tank) | wall = CPU | held, 20 runs | chain, 6 runs | search, 6 runs |
|---|---|---|---|---|---|
| ss_125C_1v71 | cd2262b | 9.0 min | 210 s | 272 s | 50 s |
| tt_025C_1v80 | 2af2ade (the tank before cd2262b) | 8.9 min | 228 s | 244 s | 50 s |
| ff_n40C_1v89 | cd2262b | 9.2 min | 232 s | 262 s | 47 s |

Figures (the row cml23_fmax, at least 2.7 GHz, is the lower of the two tops; every step of both
lists passed at every corner, so each top is the list's top, a lower bound):

| corner | smallest swing asked, a side | fmax_held_ghz | fmax_chain_ghz | fmax_ghz | fmin_swing_v (all six levels clean) | tank reached / asked |
|---|---|---|---|---|---|---|
| ss | 0.300 V (cd2262b) | 3.040 | 2.740 | 2.740 | 0.0900 (0.30 x 0.300 V) | 0.982-0.991 |
| tt | 0.2615 V (2af2ade) | 3.046 | 2.746 | 2.746 | 0.0785 (0.30 x 0.2615 V) | 0.976-0.989 |
| ff | 0.491 V (cd2262b) | 3.058 | 2.758 | 2.758 | 0.1473 (0.30 x 0.491 V) | 0.981-0.991 |

tt was not run again on cd2262b's tank (0.407 V a side): its run on 2af2ade drove the smaller
swing. At ss on 2af2ade's tank (0.25 V a side, the budget) the same bench read 3.036 / 2.736 GHz
held / chain and fmin_swing_v 0.075 V (run folder c3_ss, chain at four frequencies then; the post
script of 2af2ade reads its runs). Not on the list: a scratch chain run at ss, 2.886 GHz, 0.67 of
0.25 V, on 2af2ade's cell split a swallow on modin's fall (failure note "cml23: the swallow split
over two edges once mpb carried its drawn wiring"), though the chain ran clean at 3.036 GHz in
c3_ss: the loop's two edges meet their reads at different frequencies, so the chain's top is not
one threshold, and its list stops at 0.95 x fmin + 0.6 GHz rather than claim the gap.
The extracted cell's runs (signoff/cml23.toml) are the merge's: its drawing of these sizes is the
drawing's branch.

The blocks bench's div part at ss on these cells (f910e65's circuits: cml23 and tspc23 of 2af2ade),
alone, its tank given the VCO of the swing budget's figures (0.300 V a side, 192 ohm, 0.781 V,
fmin 2.253, fmax 2.589 GHz) in place of the vco part (a scratch runner calling parts/div.py's
measure through benches/dev.sh, LAVSSC_JOBS=1): div_errors 0 (static, MASH and window decks at
2.718 GHz and at fmin), div_fmax_ghz 2.718 (the sweep at 1.1 x, 2.99 GHz, 3 wrong periods; at 1.2
and 1.3 x none), div_power_mw 3.916, div_mash_dev_ps 7.50; 17 decks, 9.9 minutes at one ngspice.

## cml23 redrawn to a wiring budget (issue 21, item 3; the drawing helper): commits 15cd005 to 3058001 (24 December)

Magic, Netgen and KLayout runs are seconds, one core: `make layout` 4 s (Magic in batch, 71
generated devices: five NMOS rows' units, nine bias resistor pieces, three MIMs);
`signoff run signoff/cml23.toml --only drc,lvs,pex` 9 to 14 s (drc 5 to 11 s of it, lvs and pex
2 to 4 s); `signoff extract signoff/cml23.toml cml23` 2 s; benches/cml23_wiring.py under 1 s; the
fault cml23_spacing (the patch on a copy, `make layout`, `--only drc,lvs`) 17 s; the layout PNG
(layout/plot.py) 2 s.

The cml23 bench (benches/cml23_fmax.sp, 22 transients, one ngspice, nice 5, beside the other
helpers' runs), `signoff sim signoff/cml23.toml cml23 --corner CORNER --out build/signoff/sim_*`,
cml23's sizes of that commit (circuits/cml23.spice with the MIMs' plates swapped, d79e528; from 49b12d4 the schematic helper's sizes of 000f93a):

| drawing | corner | wall / CPU | cml23_fmax | wiring (the post script's figures) |
|---|---|---|---|---|
| 572a4c4 (4,546 um2) | tt_025C_1v80 | 251 s / 179 s | 4.0 GHz (10 steps, 2.2-4.0 GHz; 4.2 GHz: no divide by 3) | ckp 37.5, F 16.2 fF |
| 3058001 (3,842 um2) | ss_125C_1v71 | 161 s / 159 s | 0 (divide by 3 fails at 2.2 GHz only: periods 2.07, 9.06, 1.94; clean at 2.4-3.6 GHz, no edge from 3.8 GHz; divide by 2 clean to 4.2 GHz) | ckp 31.1, F 14.0 fF |

| 49b12d4 (5,135 um2; the sizes of 000f93a) | ss_125C_1v71 | 171 s / 138 s | 4.2 GHz (all 11 steps, 2.2-4.2 GHz, divide by 2 and by 3 clean: the list's top, a lower bound) | ckp 42.9, F 15.7 fF |
| 49b12d4 | tt_025C_1v80 | 162 s / 161 s | 4.2 GHz (all 11 steps) | the same |

At 3b6445b (the drawing before R-17) the ss run divided by 3 at no frequency of the list. These
runs use the bench of this branch (held modin, the tank at 0.169 V a side at ss), not the
schematic helper's new one (held and chain, from 0.95 x fmin).

## cml23 drawn to the schematic of 2af2ade (issue 21, item 3; the drawing helper, continued): commit 44b9a27 (24 December)

One core, nice 5, beside the other helpers' runs. `make layout` 4 s; `signoff run
signoff/cml23.toml --only lock,drc,lvs,pex,faults` 24 s wall (drc 9 s, lvs 3 s, pex 3 s, the fault
cml23_spacing 14 s); `signoff extract signoff/cml23.toml cml23` 3 s; benches/cml23_wiring.py under
1 s; layout/plot.py 2 s; `python3 -m pytest -q tests` 59 s (565 passed).

The schematic helper's cml23 bench of wip-cml23b 2af2ade (32 transients: 20 held, 6 chain of 446
input periods, 6 of the swing search), run on this drawing's extraction from a scratch
configuration (build/cml23_new.toml; the deck, post script and tspc23.spice of 2af2ade copied into
build/ for the run, not committed): `signoff sim build/cml23_new.toml cml23 --corner ss_125C_1v71
--out build/signoff/sim_new_ss` at 44b9a27, 801 s wall, 797 s CPU (held runs about 18 s each,
chain runs about 75 s). Figures: fmax_held_ghz 3.036 (every step), fmax_chain_ghz 2.436 (2.74 GHz:
one swallow too many), fmin_swing_v 0.075. The bench of cd2262b (the tank of the swing budget,
0.300 V a side at ss) the same way, `signoff sim build/cml23_new2.toml cml23 --corner
ss_125C_1v71 --out build/signoff/sim_new2_ss` at 44b9a27: 714 s wall, 713 s CPU; fmax_held_ghz
3.04, fmax_chain_ghz 2.44 (the same miss at 2.74 GHz), fmin_swing_v 0.090.

## VCO tank swing budget (issue 21 item 1, R-16): commits 156ef9e to 27ea099 (24 December, 14:50 to 17:00)

VCO part alone: `benches/dev.sh CORNER build/dev/vco_CORNER python3 benches/bench.py part vco`,
LAVSSC_JOBS=2, nice 5, one corner after the other, at commit 156ef9e (tail 4.4 mA; the part
printing the largest swing and the headroom). Blocks bench: `signoff sim signoff/lavssc.toml
blocks --corner CORNER`, LAVSSC_JOBS=2, nice 5, at commit 27ea099. The machine was shared with five
other helpers' runs (load average 6.4-9.3 on 8 cores). Deck times from the run folders' file
times (deck written, log written).

| run | corner | wall, two ngspice | sum of deck times | decks |
|---|---|---|---|---|
| vco part | ss_125C_1v71 | 646 s (10.8 min) | 1208 s | 8 band decks 97-153 s, 3 varactor-load decks 84-86 s |
| vco part | tt_025C_1v80 | 657 s (11.0 min) | 1229 s | band 109-132 s, load 87-97 s |
| vco part | ff_n40C_1v89 | 631 s (10.5 min), stopped at the varactor-load check after every deck | 1186 s | band 103-128 s, load 85-96 s |
| blocks | ss_125C_1v71 | 1209 s (20.2 min) | | complete, every row met |
| blocks | tt_025C_1v80 | 1651 s (27.5 min) | | complete, every row met |
| blocks | ff_n40C_1v89 | 1187 s (19.8 min) | | complete, every row met |

The band decks took 85-153 s here against 52-61 s in the design runs of 22 December (above,
commit e279808) and the varactor-load decks 83-107 s against 46-52 s. The varactor-load decks
carry nothing new, so most of the rise is the machine's load; the band decks now also save six
device quantities (the pair's and the tail's vds and vdsat) for the headroom, whose own cost was
not separated from the load (no A/B run of one deck with and without them on a quiet machine).


## cml23 drawn, back in lavssc.toml (issue 21, item 4): commit f9814a4 (24 December, 15:52 to 17:00)

cml23's [[cell]] entry (layout build/layout/cml23.gds, schematic build/layout/cml23_lvs.spice,
parasitics "c") back in signoff/lavssc.toml on the trial merge of about 15:50 (the VCO at a 4.4 mA
tail, cml23 at the sizes of 000f93a drawn at 49b12d4, the new output buffer). `make all` drew the
cell in 3 s. The run folder shows the extraction handed on: netlists/cml23.spice and the bench's
cells.spice begin "cml23, extracted by Magic" (151 devices, 407 capacitors, 476 fF of wiring in
all by benches/cml23_wiring.py: ckp 42.9, ckn 42.5, clkp 34.1, clkn 32.6, F 15.7 / 13.9 fF), and
netgen matched the circuits uniquely. Runs one after the other at two ngspice (LAVSSC_JOBS=2,
nice 5), the machine shared with five other helpers' runs (load 9 to 11 on 8 cores).

| run | corner | wall | CPU (benches/cpu_table.py) | outcome |
|---|---|---|---|---|
| `signoff sim signoff/lavssc.toml blocks --corner ss_125C_1v71 --out build/signoff/x-blocks-ss` | ss_125C_1v71 | 45.0 min (15:52:37 to 16:37:37) | 70.9 min | div_errors 4 (window deck), div_fmax_ghz 0; every other row met but the stretch vco_pn |
| `signoff sim signoff/lavssc.toml divmm --corner tt_025C_1v80 --samples 10 -j 2 --out build/signoff/x-divmm-tt` | tt_025C_1v80, 10 samples | 15.2 min (16:39:29 to 16:54:43) | 29.9 min, 2.8 to 3.2 a sample | div_errors 0 in every sample (static and MASH decks clean; div_mash_dev_ps 2.57-2.97; swing 0.2556-0.2559 V) |

Of the blocks run's 70.9 CPU minutes the margin part's c2c deck took 17.0 (1018 s; every
operating-point method failed, dynamic and true gmin stepping and source stepping, before its
transient), against 1.8 minutes for the whole margin part at tt in the record "Where CI's time
goes"; the divider's 16 decks 17.0 minutes; the VCO part's 11 decks 24.9 minutes (2.1 to 2.6 each).

What moved at ss against the schematic (the VCO helper's blocks run at ss, its commit 27ea099: the
same VCO, cml23 and the output buffer of before the re-size, so the comparison holds three
changes, not the extraction alone):

| figure | schematic, 27ea099 | extracted cml23, f9814a4 |
|---|---|---|
| vco_fmin_ghz / vco_fmax_ghz | 2.253 / 2.589 | 2.234 / 2.561 |
| kvco_min / kvco_max (MHz/V) | 77.3 / 127.6 | 75.6 / 124.1 |
| vco_swing_min_v (band 7, vctrl 0.4 V) / vco_rp_ohm | 0.300 / 192 | 0.2936 / 189.3 |
| vco_swing_max_v (band 0, vctrl 1.3 V) | 0.4465 | 0.4369 |
| vco_amp_v / vco_cm_v (mid band) | 0.3515 / 0.7578 | 0.3441 / 0.7612 |
| vco_margin_pair_mv / vco_margin_tail_mv | -33.54 / 744.6 | -18.25 / 742.5 |
| preset_band / preset_vctrl_v | 4 / 0.9427 | 3 / 0.8272 |
| vco_pn_1m_dbc (stretch) / rj_ps | -115 / 0.4222 | -114.3 / 0.4453 |
| div_errors / div_window_errors | 0 / 0 | 4 / 4 |
| div_fmax_ghz (1.05 x the top) | 2.718 | 0 (the window deck at 2.689 GHz) |
| div_power_mw / div_buf_power_mw | 3.895 / 2.062 | 3.897 / 1.962 |
| buf_duty_2g34_pct / buf_duty_2g46_pct | 53.25 / 53.33 | 51.72 / 51.75 |
| margin_c2c_in_mv | 85.0 | 57.7 |

The VCO figures agree with the VCO helper's part runs (briefs' vco figures: 0.300 V smallest
swing, 192 ohm, 2.253 / 2.589 GHz at ss): the loads of the re-sized, drawn cml23 lower the tank's
band by 19 to 28 MHz and its swing by 2 %. The miss: failure note "div: the extracted cml23
misses the late end of the p window at ss". The divmm bench's tank (tests/cases/divmm_tank.txt)
is still the blocks bench's of commit 8ccc13d at tt (0.2615 V a side, 2.683 GHz, the VCO of 3 mA),
not the 4.4 mA VCO's (0.407 V a side at tt): a harder case than the loop now gives. Not run: the
blocks bench at tt and ff on the extraction, and the hold, loop and spur benches.

At the merge into main the key was left out of signoff/lavssc.toml again: the extraction misses
div_errors at ss and doubles the blocks bench's CPU there (70.9 against 34.3 minutes), and the
redrawn cell of the merge (44b9a27) still misses cml23_fmax on its extraction (2.436 GHz at ss, the
chain); signoff/pending, extracted-cml23-in-lavssc.

## Faster modin loop (issue 21, item 4's lever): commits 8527db7 and cfb92f7 (24 December, 18:20 to 20:45)

cml2cmos_hi with one driver a side and tspc23's M flip-flop widened (8527db7; cfb92f7 changes
only cml23's header comment). One ngspice at a time, nice 19, beside CI run 19 (load average 10-19
on the 8 cores until about 19:45, 3-5 after).

Scratch chain runs (not committed): the cml23 bench's chain run alone, ss_125C_1v71, k = 6 (2.740
GHz), 446 input periods, on `signoff extract signoff/cml23.toml cml23`'s netlist (2 s), with the
header and .spiceinit that signoff writes (copied from CI run 19's run folder; without signoff's
.spiceinit, `set ngbehavior=hsa` and the rest, the first run spent 18.5 CPU minutes in its
operating point and transient, against 57-68 s with it). 57-68 s a run at one swing, 108 s for
two.

| run | cml2cmos_hi, tspc23 | chain at 2.74 GHz, ss | loop from the clock edge to mpb, modin's rise / fall (ps) | earliest slack to the reading edge, rise / fall (ps) |
|---|---|---|---|---|
| base (f5d265f), swings 1 and 0.67 | inverter + driver a side; tspc23 of f5d265f | 32 at modulus 31, 18 at 17: FAILED | 662-671 / 688-729 | 59 / 1 |
| v1 | one driver 3.5/7 a side | clean | 645-655 / 666-706 | 75 / 24 |
| v2 | driver 3/8 (trip point up) | clean | 635-644 / 656-697 | 85 / 33 |
| v1 + tspc stage 2 2.5 um, XP6 5 um, modout NMOS 5 um | | clean | 661-671 / 614-653 | 59 / 77 |
| v2 + that tspc23, swings 1 and 0.67 | | clean | 649-661 / 602-644 | 69 / 86 |
| v2 + that tspc23 + stage 3 NMOS 3 um (8527db7) | | clean | 619-628 / 616-659 | 102 / 71 |

The cml23 bench on the extraction at 8527db7, `nice -n 19 signoff sim signoff/cml23.toml cml23
--corner CORNER --out build/signoff/sim_CORNER` (make layout of layout/cml23.tcl, unchanged):

| corner | wall | held, 20 runs | chain, 6 runs | search, 6 runs | fmax_held_ghz | fmax_chain_ghz | cml23_fmax | fmin_swing_v |
|---|---|---|---|---|---|---|---|---|
| ss_125C_1v71 | 11.8 min (19:43:46 to 19:55:32) | 274 s | 338 s | 90 s | 3.040 (every step) | 2.740 (every step; was 2.44) | met, 2.74 GHz | 0.090 (all six levels) |
| tt_025C_1v80 | 13.2 min (20:00:16 to 20:13:29) | 340 s | 357 s | 94 s | 3.055 (every step) | 2.755 (every step) | met, 2.755 GHz | 0.1221 (all six levels) |
| ff_n40C_1v89 | stopped after 20.3 min (20:13:31 to 20:33:54) in the first held run's operating point | - | - | - | not measured | not measured | not confirmed: a failure | - |

At ff the first run's operating point did not come: dynamic and true gmin stepping and source
stepping failed and ngspice's transient operating point was still running after 20 CPU minutes,
when the run was stopped (the report was due); on f5d265f's cells CI run 19's ff run got there by
source stepping and wrote its first held run within a minute. Failure note "div: the faster
cml2cmos_hi's operating point at ff". Without signoff's .spiceinit a scratch run at ss on
f5d265f's cells spent as long (18.5 minutes) in one chain run, so the deck's operating point is
fragile on both cuts; the cause at ff is not found yet.

The margin part's c2c deck alone at ss (a scratch runner calling parts/margin.py's deck through
`benches/dev.sh ss build/dev/margin_ss`, its tank sine the VCO of the swing budget's 0.781 V and
0.300 V a side, the schematic cml23), 8527db7: 4 s; margin_c2c_in_mv 63.5 (XM1 110.7, XM2 78.1,
the tail XMT 63.5 mV). The same deck on f5d265f's cml2cmos_hi and tspc23, for comparison, did not
finish in 100 s and was stopped, so the change's effect on the figure is not measured (stage 1,
which it reads, is unchanged). Not run: the blocks bench's div part (div_errors, div_power_mw;
about 10 minutes), the power of the changed cells, and the tt and ff margin decks.

## CI run 19: clean clone of commit f5d265f, empty HOME, 18:10 to 20:25 (24 December), stopped

`bash .ci/run` on a clean clone (PDK_ROOT and PYTHON_EXE passed into `env -i`; at the commit
before, 93290bb, the run stopped at once: with PDK_ROOT unset the kit's magicrc looked for its
technology file under the empty HOME, and .ci/run now exports PDK_ROOT), beside one helper's
cml23 runs (one ngspice, nice 19). **Red, stopped at 20:25 in its fault check.** 619 measurement
tests passed. Three benches did not end: the blocks bench at ff_n40C_1v89 ran into its 100-minute
time-out (every deck that holds the divider took 1,304 to 1,386 s of CPU in ngspice's default
fallback operating point), the loop bench at ff sat in its ten cycles' operating point from 18:35
(the same cause), the loop bench at tt stopped there with "DC solution failed" on d_div (failure
note "loop: the ff operating point fell back to a 10 us transient", both mended at 9d722b9 and
the commit after it), and one divmm sample (sample 1) ran past the bench's 10 minutes, niced
beside the loop benches (now 30). The figures below are the benches' own logs in the run folder
(signoff wrote no report: the run was stopped).

CPU and wall minutes by bench and corner (each bench's cpu.log, benches/cpu_table.py's source):

| bench | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| blocks | 39.6 CPU / 67.3 wall | 47.8 / 66.6 (margin_c2c 9.7 CPU of it) | time-out at 100 wall |
| loop | 33.7 / 26.0, stopped in cycles_pre1_op | 44.6 / 26.7, ended | stopped in cycles_pre1_op |
| hold | 10.4 / 27.9 | 8.5 / 16.0 | 9.6 / 15.6 |
| pump | 9.7 / 5.4 | 8.8 / 5.0 | 9.8 / 5.5 |
| spur | 3.1 / 3.1, and 2.8-3.1 a sample (ten) | 2.9 / 3.2 | 3.3 / 3.4 |
| divmm | 1.9-2.3 / 2.5-3.3 a sample (nine); sample 1 time-out | | |
| bufmm | 0.3-0.5 / 0.5-0.9 a sample (ten) | | |

Figures read: cp_lin_dev_pct 2.162 / 3.875 / 0.739 % (tt / ss / ff), pfd_zero_charge_ps +3.367 /
-3.779 / -3.113; duty_trimmed 50.32 / 50.33 % at tt (45 / 55 % in), 50.54 / 50.53 at ss, 49.21 /
49.20 at ff, 49.94-50.69 % over the twenty tt mismatch runs; divmm's nine samples div_errors 0
(swing 0.3995 V a side, 2.698 GHz); the loop at ss zero_charge_err_ps -0.258 (locked, step_err
3.44 %, phase_err 0.433 ps); blocks at tt rj 0.397 ps, vco_pn_1m -115.2 dBc/Hz.

## CI run 20: clean clone of commit 8d3c6e7, empty HOME, 20:40 to 21:57 (24 December)

`bash .ci/run` on a clean clone (`env -i` with PATH, HOME an empty folder, CI=true and
PYTHON_EXE), the machine otherwise idle. **Red: exit status 2 after 76 minutes, 575.2 CPU
minutes.** signoff/cml23.toml: SIGNOFF OPEN (lock, drc, lvs, pex and the fault pass; cml23_fmax
met on the extraction at every corner: 2.755 / 2.740 / 2.758 GHz at tt / ss / ff, held 3.055 /
3.040 / 3.058; open: the two wiring rows, pending), its spec check 20:41 to 20:58. 619 measurement
tests passed. signoff/lavssc.toml: SIGNOFF FAIL, spec 3,406 s (51 of 61 items passed), faults
1,089 s (3 of 3 caught). What failed and was not yet pending: the loop bench at tt and ff stopped
in the ten cycles' first run (the VCO not started from the operating-point deck's nodes: the bias
block left off by the 10 ns fallback transient), so loop_lock, loop_lock_typical,
loop_phase_error, loop_count, loop_sign, model_agreement and power gave no value there; they are in
signoff/pending at the commit after it (row lavssc:spec:loop_lock). Every blocks row met at every
corner, div_errors 0 at every corner and div_errors_mismatch 0 in all ten samples (the row left
signoff/pending at 8d3c6e7), duty_trimmed 49.20-50.54 % and duty_trimmed_mismatch 49.94-50.71 %,
buf_duty_gain -0.157 to +0.077. The run's 76 minutes are not a full run's: the loop bench's tt and
ff runs ended at the ten cycles' first run, about 15 CPU minutes short of a whole run each.

CPU minutes by bench and corner, as .ci/run printed them (benches/cpu_table.py; t: ngspice's
transient analysis time of a deck bench; the cml23 deck bench's runs have no CPU figure in that
table):

| scope | bench | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | all |
|---|---|---|---|---|---|
| spec check | blocks | 39.8 | 36.8 | 41.7 | 118.2 (3 runs) |
| spec check | bufmm | 4.3 (10 runs) |  |  | 4.3 (10 runs) |
| spec check | dcc | 26.5 t (22 runs) | 4.3 t (2 runs) | 2.0 t (2 runs) | 32.8 t (26 runs) |
| spec check | divmm | 18.8 (10 runs) |  |  | 18.8 (10 runs) |
| spec check | flow | no figure |  |  | no figure |
| spec check | hold | 10.6 | 8.7 | 9.8 | 29.2 (3 runs) |
| spec check | logic | no figure |  |  | no figure |
| spec check | loop | 36.0 | 48.3 | 31.7 | 116.0 (3 runs) |
| spec check | pump | 10.9 | 10.0 | 10.4 | 31.3 (3 runs) |
| spec check | spur | 32.9 (11 runs) | 2.6 | 3.0 | 38.4 (13 runs) |
| spec check | all benches | 179.9 t (59 runs), 2 without a figure | 110.6 t (7 runs) | 98.5 t (7 runs) | 389.0 t (73 runs), 2 without a figure |
| fault band_search_reversed | logic | no figure |  |  | no figure |
| fault band_search_reversed | all benches | no figure |  |  | no figure |
| fault pfd_reset_no_delay | pump | 9.7 | 9.0 | 9.7 | 28.4 (3 runs) |
| fault pfd_reset_no_delay | all benches | 9.7 | 9.0 | 9.7 | 28.4 (3 runs) |
| fault pump_mirror_slip | blocks | 35.4 | 34.1 | 34.6 | 104.1 (3 runs) |
| fault pump_mirror_slip | all benches | 35.4 | 34.1 | 34.6 | 104.1 (3 runs) |
| all | all benches | 225.0 t (62 runs), 3 without a figure | 153.6 t (9 runs) | 142.9 t (9 runs) | 521.5 t (80 runs), 3 without a figure |

## Design runs of issue 27 (25 December): the pump bench with the lock detector's taps

`signoff sim signoff/lavssc.toml pump --corner NAME`, one run folder a corner, the three corners
side by side (six ngspice at once on 8 cores, beside one or two more runs), CPU minutes from each
run's cpu.log (user + system, every deck). Under that load each deck's CPU time reads about three
times CI run 20's (pump 10.9 / 10.0 / 10.4 CPU minutes there).

| tree | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | wall, each corner |
|---|---|---|---|---|
| 72db7a0, before the taps | 38.3 | 36.4 | 38.4 | about 17 minutes |
| taps on up and dn (first try, not kept) | 38.1 | 35.4 | 39.5 | about 17 minutes |
| taps on qu and qd (32bdc8a's pfd) | 42.5 | 37.5 (a second run, after the tap check's repair) | 43.4 | about 17 minutes |
| control, the taps' inputs on vss | 39.4 | 37.0 | not run | about 17 minutes (stopped in the PFD deck) |

The hold bench at ss_125C_1v71 on the taps from qu and qd (`signoff sim signoff/lavssc.toml hold --corner
ss_125C_1v71`): 30.7 CPU minutes beside the pump runs, every row met. The logic bench
(`signoff sim signoff/lavssc.toml logic`) twice, about 2 minutes each: ctrl_ports_wired 2 ports at
d2a5183, 0 with the taps.

## CI run 21: clean clone of commit 0672cf4, empty HOME, 08:17 to 10:00 (25 December), stopped

`bash .ci/run` on a fresh clone with ../shared beside it. The unit tests passed (638 in 75 s) and
the logic and flow benches, then `signoff run signoff/lavssc.toml` went on for 103 minutes; it was
stopped by hand at 10:00, before its end and before the faults, once every blocks bench had
reached its 100-minute time-out (niced behind the loop benches, each was still in its VCO or
divider part). No verdict was printed.

This machine (Intel Xeon at 2.0 GHz, 8 CPUs, no steal) runs each deck at about twice CI run 20's
CPU time: the same pump bench on 72db7a0 took 24.9 CPU minutes at tt by benches/cpu_table.py
against 10.9 in CI run 20, every linearity deck about 200 s against about 100; the duty bench,
which the change of this run does not touch, 66.5 against 32.8. A whole run here would take
about twice CI run 20's 76 minutes, over CI's 120 (row miss-ci-time).

CPU minutes by bench and corner, benches/cpu_table.py on the run folder when it was stopped (d: the
bench did not end; t: ngspice's transient time of a deck bench):

| scope | bench | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | all |
|---|---|---|---|---|---|
| spec check | blocks | 40.2 d | 54.8 d | 38.7 d | 133.6 d (3 runs) |
| spec check | bufmm | 7.9 (10 runs) |  |  | 7.9 (10 runs) |
| spec check | dcc | 52.7 t (22 runs) | 9.5 t (2 runs) | 4.3 t (2 runs) | 66.5 t (26 runs) |
| spec check | divmm | 23.7 d (10 runs) |  |  | 23.7 d (10 runs) |
| spec check | flow | no figure |  |  | no figure |
| spec check | hold | 22.4 | 18.9 | 18.3 | 59.6 (3 runs) |
| spec check | logic | no figure |  |  | no figure |
| spec check | loop | 73.1 | 105.3 | 59.4 | 237.8 (3 runs) |
| spec check | pump | 23.2 | 19.7 | 22.6 | 65.4 (3 runs) |
| spec check | spur | 65.7 (11 runs) | 4.8 | 5.3 | 75.9 (13 runs) |

Figures that its ended benches printed (command logs of the run folder): logic: failures 0,
cal_fail_flagged 1, reset_x_outputs 0, ctrl_unwired_ports 0; flow: route_violations 0, hold slack
0.2527 / 0.0778 ns (slow / fast), setup slack 0.3945 ns at fast; pump: as the design runs of issue
27 at each corner (pfd_reset 219.1 / 234.3 / 217.8 ps, pfd_ld_window 1.157 / 1.860 / 0.706 ns,
cp_linearity 2.295 / 4.077 / 0.783 %, pfd_zero_charge +3.49 / -4.23 / -3.04 ps at tt / ss / ff);
hold: cal_vcp_offset 0.7513 / 0.9725 / 0.561 mV, drift_reach_ok 1 at each corner; spur: ref_spur
-122.2 / -128.6 / -112.1 dBc; loop at ss: locked 1, phase_err 0.486 ps, count_ok 1, sign_ok 1,
step_err 3.65 %, zero_charge_err -0.80 ps, power 15.25 mW, pm_range_min 59.66 deg. The loop bench
stopped at tt in the ten cycles' first run, as in CI run 20 ("cycles_pre1: div has 10 rising edges
in 90 ns, none after 50 ns to start from"), and at ff in that run's operating-point deck, whose
fallback transient overflowed the varactor's cosh ("4037.04 out of range for cosh"; in CI run 20
that deck ended and the next run found the bias off).

## Design runs after CI run 21 (25 December, 10:00 to 11:15)

With CI run 21 stopped, the benches that its spec check had not ended, on the tree of 0672cf4
(the blocks bench) and with the pump bench's taps measured on two cycles more (div 300 ps late
and early, 7f56848), `signoff sim signoff/lavssc.toml BENCH
--corner NAME`, CPU minutes by benches/cpu_table.py:

| bench | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | what it showed |
|---|---|---|---|---|
| blocks | not kept (its folder was reused for ff) | 85.8 | 82.1 | every row met at each corner, 28 of 28 (ss: 27, and the stretch row vco_pn at -114.3 dBc/Hz, as in CI run 20); loop_bw 1.034 / 0.9735 / 1.083 MHz, phase_margin 61.69 / 60.69 / 62.64 deg, lock_time 9.32 / 9.22 / 9.21 us, as in CI run 20 |
| pump | 30.7 | 29.4 | 31.6 | every row met where it was; pfd_ld_window 1.136 / 1.811 / 0.7038 ns at tt / ss / ff |
| pump, the fault pfd_reset_no_delay planted in a copy | 29.7 | not run | not run | pfd_reset 119 ps, missed: the fault is caught (pfd_zero_charge -21.17 ps and cp_linearity 6.845 % miss with it) |

The blocks and pump runs shared the 8 CPUs (two blocks and three pump benches at once at the
start).

## CI's scope: the landing's CI at 7dd367f, and CI run 22 (25 December)

**The landing's CI.** The CI of the landing at 7dd367f (issues 27 and 28) was stopped at its
7,200 s with `signoff run signoff/lavssc.toml` in its spec check: 794 CPU minutes in 120 minutes
(blocks 43.5 / 47.1 / 33.6 at tt / ss / ff, none ended; loop 92.3 / 127.0 / 74.2; spur 104.5 over
thirteen runs; dcc 86.1 over 26; pump 91.0; hold 59.4; divmm 23.5; bufmm 11.5), as that run's
cpu_table printed it. With the blocks benches whole (about 82 CPU minutes a corner, below), the
fault pump_mirror_slip's rerun of them (as much again) and the pump bench's rerun under
pfd_reset_no_delay (about 30 a corner), the whole sign-off needs about 1,300 CPU minutes on this
machine: over two and a half hours on 8 cores. Failure note "CI: the landing's run did not end
within CI's 120 minutes".

**What moved.** long/lavssc-long.toml (`make long`, outside CI) includes CI's configuration and
adds the blocks, loop and spur benches, their project rows and the fault pump_mirror_slip; CI's
configuration keeps pump, hold, dcc, divmm, bufmm, logic and flow, and a pfd bench split from the
pump bench (its paths deck and its PFD deck), which the fault pfd_reset_no_delay now reruns.

**Design runs** (`signoff sim CONFIG BENCH --corner NAME`, CPU from each run's cpu.log):

| bench | corner | tree | CPU minutes | wall | figures |
|---|---|---|---|---|---|
| blocks | tt_025C_1v80 | 7dd367f (a clone, the configuration of then) | 81.0 | 13.0 min, up to 8 ngspice, the machine otherwise idle for most of it | 28 of 28 rows met: vco_fmin 2.25, vco_fmax 2.545 GHz, loop_bw 1.034 MHz, phase_margin 61.69 deg, rj 0.3963 ps, lock_time 9.32 us, vco_pn -115.2 dBc/Hz, buf_duty_gain -0.099, margin_c2c_in 57.2 mV |
| pfd | tt_025C_1v80 | the split's working tree | 3.3 | 3.3 min | as the pump bench's PFD figures before: pfd_reset 219.1 ps, pfd_refd = pfd_divd 1.687 ns, pfd_ld_window 1.136 ns |
| pump | ff_n40C_1v89 | the split's working tree | 22.3 | 11.5 min, beside the blocks run | as before: cp_linearity 0.7831 %, pfd_zero_charge -3.04 ps, cp_mismatch 0.5995 %, icp_r1 1.687 V, cp_dump_hold 15.34 mV |

**CI run 22: clean clone of 36388bc, empty HOME, 13:44 to 14:38.** `bash .ci/run` with ../shared
beside the clone (`env -i` with PATH, HOME an empty folder, CI=true, PYTHON_EXE, PDK_ROOT and
FLOW_HOME), the machine otherwise idle. **Red: exit status 2 after 54 minutes, 386.6 CPU
minutes**, on two time-outs alone. signoff/lavssc.toml: SIGNOFF FAIL, spec 2,853 s (24 of 47 items
passed; every other failure in signoff/pending but buf_duty_mismatch, whose sample 1 waited 474 s
for its first deck's 35 s of CPU, niced, and ran into the bench's 10 minutes), faults 271 s (2 of
2 caught: pfd_reset_no_delay by pfd_reset, 93.86 to 158.8 ps; band_search_reversed by
logic_failures, 51 checks). signoff/cml23.toml: SIGNOFF FAIL, drc, lvs, pex and the fault passed,
its bench's one ngspice a corner had not finished its 32 transients after 30 minutes at any corner
(22 to 24 done), beside the lavssc benches. Both time-outs were raised (cml23 90 minutes, bufmm
30: safety nets) at 984084b. Figures as before: pfd_reset 219.1 / 234.3 / 217.8 ps, pfd_ld_window
1.136 / 1.811 / 0.7038 ns, cp_linearity 4.077 % at worst (ss, pending), duty_trimmed 49.20 to
50.54 %, duty_trimmed_mismatch 49.94 to 50.71 %, div_errors_mismatch 0 in all ten samples,
cal_hold_offset 0.9725 mV at worst, flow setup / hold slack 0.1191 / 0.0778 ns.

CPU minutes by bench and corner, as .ci/run printed them (t: ngspice's transient time of a deck
bench; d: the bench did not end):

| scope | bench | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | all |
|---|---|---|---|---|---|
| spec check | bufmm | 8.1 d (10 runs) |  |  | 8.1 d (10 runs) |
| spec check | dcc | 86.0 t (22 runs) | 20.2 t (2 runs) | 9.5 t (2 runs) | 115.7 t (26 runs) |
| spec check | divmm | 36.4 (10 runs) |  |  | 36.4 (10 runs) |
| spec check | flow | no figure (19.5 minutes of wall) |  |  | no figure |
| spec check | hold | 20.7 | 15.5 | 18.1 | 54.3 (3 runs) |
| spec check | logic | no figure |  |  | no figure |
| spec check | pfd | 3.9 | 3.8 | 3.7 | 11.3 (3 runs) |
| spec check | pump | 27.7 | 26.1 | 29.0 | 82.8 (3 runs) |
| fault pfd_reset_no_delay | pfd | 4.5 | 4.3 | 4.0 | 12.8 (3 runs) |
| all | all benches | 187.3 dt | 69.9 t | 64.2 t | 321.5 dt (61 runs) |

Wall times from the run folders: pump 16.5 to 18.0 minutes a corner, hold 31.3 to 33.3 (niced),
pfd 4.8, divmm 2.8 to 5.6 a sample, bufmm 1.0 to 4.2 (sample 1 apart), the flow 19.5.

**CI run 23: clean clone of 984084b, empty HOME, 14:40 to 15:36.** `bash .ci/run` as CI run 22,
the machine otherwise idle but for one design run of the spur bench at ff (about 8 CPU minutes,
`signoff sim long/lavssc-long.toml spur --corner ff_n40C_1v89 --samples 0`: ref_spur -112.1 dBc, as
in CI run 21). **Green: exit status 0 after 55 minutes, 399.5 CPU minutes.** signoff/lavssc.toml:
SIGNOFF OPEN, spec 2,963 s (25 of 47 items passed, every failure in signoff/pending), faults 216 s
(2 of 2 caught, as in CI run 22). signoff/cml23.toml: SIGNOFF OPEN (lock, drc, lvs, pex and the
fault pass; cml23_fmax 2.740 to 2.758 GHz, met; the two wiring rows pending), its bench 39 to 43
minutes of wall a corner beside the lavssc benches (14:43 to 15:22 / 15:26). Every figure as in CI
run 22, and buf_duty_mismatch met over its ten samples (48.68 to 50.79 %).

| scope | bench | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | all |
|---|---|---|---|---|---|
| spec check | bufmm | 10.3 (10 runs) |  |  | 10.3 (10 runs) |
| spec check | dcc | 77.6 t (22 runs) | 13.6 t (2 runs) | 5.4 t (2 runs) | 96.6 t (26 runs) |
| spec check | divmm | 39.7 (10 runs) |  |  | 39.7 (10 runs) |
| spec check | flow | no figure (20 minutes of wall) |  |  | no figure |
| spec check | hold | 20.1 | 17.4 | 17.4 | 54.9 (3 runs) |
| spec check | logic | no figure |  |  | no figure |
| spec check | pfd | 4.5 | 4.7 | 4.7 | 13.9 (3 runs) |
| spec check | pump | 26.5 | 24.5 | 27.8 | 78.8 (3 runs) |
| fault pfd_reset_no_delay | pfd | 3.5 | 3.5 | 3.5 | 10.5 (3 runs) |
| all | all benches | 182.2 t | 63.7 t | 58.6 t | 304.6 t (61 runs) |

Wall times: hold 36.9 to 38.3 minutes a corner (niced; its time-out 60), pump 16.7 to 18.4, pfd 5.5
to 6.2, dcc 8 minutes at most a run (20), divmm and bufmm under 6 a sample (30), the flow 20 (60).
The longest chains are cml23's bench and the hold bench; the run is bound by CPU, about 7.3 of the
8 cores busy on average. `make long` was not run whole here: its estimate, about 1,300 CPU minutes
(over two and a half hours on these 8 cores), did not fit what was left of the session after CI
run 23; the benches it adds were last run as recorded above (blocks at tt today, at ss and ff at
0672cf4; the loop and spur benches in CI run 21 at 0672cf4, the circuits of now).
