# A signoff run folder for benches/cpu_table.py's tests

Written by hand for tests/test_cpu_table.py: the folder layout of a signoff run (spec/BENCH/RUN,
faults/FAULT/run/spec/BENCH/RUN; run folders CORNER, CORNER_sample_N, CORNER_x_V as
`signoff sim` names them), with made-up CPU figures whose sums are known:

- blocks at tt: cpu.log with three decks and the bench's line, 600 s (10.0 minutes); a deck's
  own folder with a transient time in its log, which must not count as a run;
- blocks at ss: decks only (the bench did not end), 152 s;
- blocks at ff: no cpu.log, no figure;
- dcc (a deck bench): ngspice's transient times in run.log, 90 s and 150 s;
- spur, sample 1: 180 s;
- the fault pump_mirror_slip: blocks at tt, 900 s.
