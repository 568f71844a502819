# loop: XSPICE flip-flops with 1 ns output delays

**What failed.** The MMD twin divided by 34 instead of 24 and put out extra div edges a few
hundred picoseconds apart; its counter bits toggled 1 ns after the VCO's edges.

**Cause.** The d_tff and d_dff models were given clk_delay, set_delay and reset_delay, but their
outputs also have rise_delay and fall_delay, which default to 1 ns: at 2.4 GHz every count came
two and a half VCO cycles late. The same defaults sat in the PFD twin's flip-flops.

**Fix.** rise_delay and fall_delay of 1 ps on every XSPICE flip-flop (mmd_tff0/1, mmd_dff,
mmd_armff, pfdcp_ff), as on the gates and bridges. The same deck then counted 24 with the div
edge 1.0 ps after the VCO's rising crossing (the 1 ps rdiv cdiv).

**Run.** /work/dev/loop/t1/t1.sp and t1e.sp (tt header, eprint of the counter's bits).
