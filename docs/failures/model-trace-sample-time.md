# model: the trace read vcp mid-pulse, up to 1 ns after ref's edge

**What failed.** In the blocks bench's first run of the model (tt_025C_1v80, run folder
build/runs/m1, commit 3f8a8c8 with the model part's local changes) the lock plot showed vcp
stepping up by about 60 mV just after lock and relaxing over microseconds, while vctrl held; the
trace's times were not on ref's 10 ns grid (11.41320 us for the edge at 11.4125 us).

**Cause.** lavssc_model.sv published t_s, vcp_v, vctrl_v and vco_cycles right after each step,
before its delay. The driver's process woken by ref's rising edge runs only when the model's
process next waits, and by then the model had already stepped to its next event, up to 1 ns
(H_MAX) later, inside the pump's pulse: the trace held the state of that instant, and as the
locked phase moved, the sample slid across the pulse on the 1.5 pF of C2.

**Fix.** The state is published after the delay, at the event's own time; the next step runs
before the next delay, so a process woken at an edge reads the state of that edge. Rerun of the
same parameters (tt table of run m1): every trace line on the 10 ns grid, no step in vcp
(1.0691 to 1.0698 V over lock); lock_cycles unchanged at 1135. Frequencies from cycles over time
were right before too (both read at the same instant); the spectrum, which takes the edges as
uniform, is not.
