# bias: the first ib_cp loop had no headroom for its OTA

**What failed.** First cut of ib_cp: vx = (6/32) vdd (about 0.34 V) from a divider, a 5-transistor
OTA with a PMOS LVT pair driving an NMOS follower (the ib_cp sink itself) whose source held vx
across two R1-like units. At ss the follower's source sat 52 mV above vx (ib_cp 16 % high); at tt
6.5 mV.

**Cause.** The OTA's output had to sit at vx + Vgs(follower), about 1.0 V, above its own input
pair's drains (the pair's sources sit near 1.2 V, since the kit's pfet needs about 1.1 V of Vsg at
L >= 0.35 um even in the LVT flavour with its body at vdd). The pair ran in triode, the OTA's gain
fell to about 10, and the systematic offset went straight into ib_cp.

**Fix.** vx = (8/17) vdd (0.85 V) across five R1-like units (42.5 k) through a PMOS (MCP) driven by
an OTA with an NMOS LVT pair and a PMOS mirror load whose Vsg matches MCP's, so the OTA balances
where MCP's gate must sit; MCP's twin MCP2 copies the current into an NMOS mirror to the pin. vx to
the resistor's top: 1.5-2.5 mV (0.2-0.3 %) at all three corners.

**Run.** Scratch deck /work/dev/bias/s1/b1.sp (bias with stand-in PMOS diodes, .op) at
ss_125C_1v71 and tt_025C_1v80.
