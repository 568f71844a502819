# CI: the machine's bound on ngspice runs made the blocks bench the spec check's tail

**What failed.** The bound of benches/spice.py (room(): beyond a bench's first deck, another
starts only while fewer than ten ngspice run on the machine) was meant to keep the spec check's
benches from crowding the 8 cores. In CI run 17 (clean clone of d4bd28a) the whole run took 81
minutes, against CI run 16's 75: the three blocks benches, niced and held to one deck each while
the loop benches' unbounded decks ran, finished their VCO part only at 46 to 51 minutes, and
ended the spec check at 60 minutes (bench run-time record, "CI run 17"). The decks still ran
about a fifth slower than on a quiet machine: the run was bound by CPU (7.5 of the 8 cores busy
on average), and the bound moved work without removing any.

**Cause.** With the machine already full of the loop benches' decks (three each, unbounded, then
their settling runs and ten cycles), the bound left the blocks bench one deck at a time, so its
chain (VCO part, divider, model, noise) became the longest; signoff's eight places were held by
runs that waited.

**Fix, not yet made.** The spec check needs less CPU, not another order: the loop bench's VCO
part repeats the blocks bench's sweeps (about 14 CPU minutes a corner); the ten cycles' output
path grew with the corrector (4.5 CPU minutes a corner); the fault check reruns the blocks bench
two corners at a time and then the third alone (20 minutes). Until then the bound could give a
niced bench more than one deck of its own, or go.
