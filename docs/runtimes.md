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
