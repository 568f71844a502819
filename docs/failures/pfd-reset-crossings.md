# pfd: the reset overlap leaves 200-300 ps at the crossings (open)

**What fails.** pfd_reset_ps 309.6 ps at ss, -40 C, 1.71 V, res/cap high (ss_n40C_1v71) and
199.7 ps at ff, 125 C, 1.71 V, res/cap low (ff_125C_1v71), against 200-300 ps; 262.5 ps at
ff_n40C_1v89_rchigh and 219.8 ps at ss_125C_1v71_rclow (met). At the lock's corners 222.4 /
237.6 / 220.3 ps (tt / ss / ff).

**Run.** make crossings at commit 17501f7 (crossings/lavssc-crossings.toml, `signoff sim` of one bench at one crossing, two ngspice), pump bench.

**Cause.** The delay is a charge of x by XP2's copy of Iref = (vdd - Vsg)/R of a res_high_po
(pfd_rdly in circuits/pfd.spice). At ss and cold both Vsg (threshold up) and R (res high) lower
Iref, and the gates are slow; at ff, hot and 1.71 V with res low, both raise it. The lock's
corners pair ss with 125 C (Vsg down) and ff with -40 C (Vsg up), where they cancel. The two ends
span 1.55:1 against the window's 1.5:1, so no width of XP2 holds both.

**Fix.** Not made (not small: the span itself must shrink). Open: a charge current whose
resistor corner does not add to the threshold's, e.g. from a bias current that falls when cold.
