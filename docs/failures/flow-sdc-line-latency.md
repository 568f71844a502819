# flow: the PFD's delay line as an early and late source latency skewed refd and divd by 1.3 ns

**What failed.** The first SDC of the flow gave refd and divd (ref and div through the PFD's
delay lines) their parents' waveforms and the line as a source latency, early 1.15 ns and late
2.46 ns (the pump bench's pfd_refd_ns at ff and ss). Before placement, lock_det's divd counter
(div_c[0] to div_c[7]) was launched at 2.46 ns and captured at 1.15 ns plus the period: 1.31 ns of
skew between two flops that one line clocks, and 0.41 ns of slack left at the slow corner where
the path needs less than 4 ns.

**Cause.** OpenSTA takes a source latency's late value for the launching clock and its early value
for the capturing one, also when both are the same clock; reconvergence pessimism removal covers
only the clock network inside the block. And with their parents' waveforms, a path from ref_clk to
refd (up, sampled at refd) is captured a whole period later: the setup relation comes from the
waveforms before latency, so the check that the up pulse has ended at the sample meant nothing.

**Fix.** Each copy is its parent's waveform shifted by the line's longest delay (2.46 ns), with no
source latency: paths inside refd or divd see no skew, s_up to up_r (refd to ref_clk) gets the
least time, and ref_clk to refd is captured at the delayed edge of the same cycle. The one check
that needs the shortest delay, up and dn low at the sample, adds the difference (1.31 ns) to their
input delays (flow/lavssc_ctrl.sdc, sections "clocks" and "ports").

**Run.** flow/run.sh to the floorplan in a run folder of its own, from the working tree before
commit ab22abc; OpenSTA's report_checks at the slow corner (ss_100C_1v60) on 2_floorplan.odb.
