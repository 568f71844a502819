# cp: mismatch and linearity at the crossings with res low and slow or hot transistors (open)

**What fails.** ss, 125 C, 1.71 V, res/cap low (ss_125C_1v71_rclow): cp_mismatch 3.38 % against
2, cp_linearity 5.79 % against 2, pfd_dead_zone 20 ps against 5. ff, 125 C, 1.71 V, res/cap low
(ff_125C_1v71): cp_mismatch 2.28 %, cp_linearity 4.36 %, pfd_dead_zone 10 ps. ss, -40 C
(ss_n40C_1v71): pfd_dead_zone 10 ps (cp_mismatch 0.77 %, cp_linearity 1.50 %, met).
ff_n40C_1v89_rchigh: every pump row met.

**Run.** make crossings at commit 17501f7 (crossings/lavssc-crossings.toml, `signoff sim` of one bench at one crossing, two ngspice), pump bench.

**Cause.** The pump current is (8/17) vdd over five res_high_po units (DR-5: Icp x R1 holds), so
res low raises it: 203 uA at ss_125C_1v71_rclow against 153 uA at ss_125C_1v71 (res high), the
ratio 1.14 / 0.85 of the two res corners. At that current, with slow or hot devices at 1.71 V,
the sink loses 2.4 % at vcp 0.4 V (198.6 against 203.4 uA) and the source 3.2 % at 1.3 V
(196.8 against 203.6 uA): the output stack, sized for the current that ss brings at res high,
runs out of headroom. The dead-zone figures are the static offset that this leaves (at
ss_125C_1v71_rclow, vcp 0.4 V: +2.25 fC at zero offset, zero charge near -13 ps), read as a dead
zone as design review R-12 describes; the charge rises steadily through zero at every level.

**Fix.** Not made: the stack's headroom at 1.34 x the slow corner's current is a sizing of the
pump (the pending cp_linearity row's open items: a regulated cascode holding sa).
