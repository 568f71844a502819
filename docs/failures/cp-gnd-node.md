# cp: a node named gnd is ground in ngspice

**What failed.** With up = dn = 0 the sink current did not flow out of the dump node: the sink's
internal node sat at 0 V and the buffer's output stage carried the whole source current; the idle
supply current read 0.69 mA.

**Cause.** The gate of the sink's dump-side switch was a node named `gnd`; ngspice treats `gnd`
as node 0, so that switch's gate was grounded.

**Fix.** Gate nodes renamed gkd / gkv (and no net in these cells is called gnd).

**Run.** Scratch deck /work/dev/bias/c1/c2.sp (.op, pump idle) at tt_025C_1v80.
