# loop: a second Icarus d_cosim in one deck

**What failed.** The first cut of the behavioural MMD (behav/mmd.spice) ran its cycle counter as a
small Verilog module under d_cosim (simulation="ivlng"), beside the MASH (rtl/mash11.sv), also
under ivlng. The open-loop deck of the VCO twin, the MMD twin and the MASH stopped at once:
"This VVP simulation has already run and can not be reused", then a segmentation fault.

**Cause.** ivlng loads Icarus's libvvp, which holds one simulation per process; a second ivlng
instance in the same ngspice run cannot start its own.

**Fix.** One Icarus instance a deck, and the MASH takes it. The MMD twin's counter is now plain
XSPICE gates (a 5-bit ripple counter loaded with 17 at div's edge, a p latch and a compare), with
div's rising edge made by an analog gate on the VCO's own crossing. The open-loop deck then gave
23, 25, 24, 24, ... VCO cycles a period at frac = 1 - 2^-24, and static p = 0, 1, 6, 9, 15 gave
16, 17, 22, 25, 31. Any later logic that runs in the loop deck (seq, lock_det) must go into the
same .vvp as the MASH, or run under Verilator (vlnggen).

**Run.** /work/dev/loop/t1/t1.sp (tt header, twins and MASH, 80 ns), ngspice 45.
