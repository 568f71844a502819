# cp: replica buffer wired as positive feedback

**What failed.** The dump node sat at a rail (0 V with up on, 1.77 V with dn on) instead of
following vcp.

**Cause.** The buffer is two stages: an NMOS pair with a mirror load, then a PMOS common source,
which inverts. vcp went to the pair's diode side (non-inverting through the first stage), so with
the second stage the loop was positive.

**Fix.** vcp (or the cal tap) to the pair's output-side device, the feedback to the diode side.

**Run.** Scratch deck /work/dev/bias/c1/c1.sp (DC sweep of vcp with up or dn on) at tt_025C_1v80.
