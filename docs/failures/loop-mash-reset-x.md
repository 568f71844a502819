# loop: the MASH never left X under d_cosim

**What failed.** The first d_cosim deck of the MASH held rst_n low from t = 0 and raised it at
1 ns; p stayed at 0 V on all four bits for the whole run (80 ns, eight div clocks).

**Cause.** A digital node that starts at 0 gives Icarus no negedge at time zero, so the
asynchronous reset (always_ff @(posedge div_clk or negedge rst_n)) never ran; every register
stayed X, and the dac_bridges turned X into 0 V. A debug module with a $display on each clock
showed the clock edges arriving and the reset branch never taken.

**Fix.** The deck's reset starts high, falls at 0.2 ns and rises at 1 ns (benches/parts/loop.py,
Vrst): a real falling edge resets the MASH before div's first edge. p then read 8 (reset value,
N = 24), then 7, 9, 8, 8, ... (N = 23, 25, 24, 24 ...). The lp_dac bridge's out_undef is vdd/2,
so an X that gets through again shows as a mid-rail p, not as a valid 0.

**Run.** /work/dev/loop/cosim/t.sp and dbg.sp (no corner header: logic only).
