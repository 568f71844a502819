# agree: the model's build, niced, held the loop bench after its runs had ended

**What failed.** In CI run 16 (clean clone of 2cd4b00, from 23:12 on 23 December) the loop
bench's settling runs and ten cycles had ended at all three corners by about 23:55, but the bench
had printed nothing at 00:00: each was still compiling the model's step run (Verilator, then the
C++ compiler, file by file), begun some 31 minutes earlier and given two seconds of CPU.

**Cause.** benches/parts/agree.py ran its Verilator build under `nice -n 19`, meant to keep it off
the settling run's core. Beside the blocks bench's eighteen ngspice at nice 10 (weight 110 against
nice 19's 15) and the machine's load of 28 to 32, the build got almost nothing, and the loop
bench waits for the model before it prints.

**Fix.** The build runs at the bench's own priority (commit after 2cd4b00). In CI run 16 the
build's processes were reniced to 0 by hand at 00:00 so that the run could end inside the
session; its time is recorded with that said.
